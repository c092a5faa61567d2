pmux bench: differential 2:1 mux driving two d2s at 800 MHz
.include ../circuits/pmux.spice
.include ../circuits/d2s.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* dut supply, split off for the power figure
Vdut vdd vdd_dut 0

* a and b inputs, 150 ps edges from clkinv_1 with a slew load, b a quarter period after a
Vap_src ap_src 0 pulse({vdd} 0 0.2n 150p 150p 475p 1.25n)
Van_src an_src 0 pulse(0 {vdd} 0.2n 150p 150p 475p 1.25n)
Vbp_src bp_src 0 pulse({vdd} 0 0.5125n 150p 150p 475p 1.25n)
Vbn_src bn_src 0 pulse(0 {vdd} 0.5125n 150p 150p 475p 1.25n)
Xap_drv ap_src vss vss vdd vdd ap_drv sky130_fd_sc_hd__clkinv_1
Xan_drv an_src vss vss vdd vdd an_drv sky130_fd_sc_hd__clkinv_1
Xbp_drv bp_src vss vss vdd vdd bp_drv sky130_fd_sc_hd__clkinv_1
Xbn_drv bn_src vss vss vdd vdd bn_drv sky130_fd_sc_hd__clkinv_1
Cslew_ap ap_drv 0 12f
Cslew_an an_drv 0 12f
Cslew_bp bp_drv 0 12f
Cslew_bn bn_drv 0 12f

* pin current probes
Vqap ap_drv ap 0
Vqan an_drv an 0
Vqbp bp_drv bp 0
Vqbn bn_drv bn 0

* select: a until 10 ns, then b
Vsel_src sel_src 0 pwl(0 0 10n 0 10.05n {vdd})
Vselb_src selb_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
Xsel_drv sel_src vss vss vdd vdd sel sky130_fd_sc_hd__buf_2
Xselb_drv selb_src vss vss vdd vdd selb sky130_fd_sc_hd__buf_2

Xmux ap an bp bn sel selb yp yn vdd_dut vss pmux
* wire load
Cwyp yp 0 1f
* wire load
Cwyn yn 0 1f

* phase k and phase k+5
Xout0 yp yn y0 vdd_dut vss d2s
Xout5 yn yp y5 vdd_dut vss d2s
Cload0 y0 0 20f
Cload5 y5 0 20f

.options method=trap
.control
set num_threads=1
tran 1p 20n 0 5p

meas tran vsup find v(vdd) at=1n
let half = vsup / 2
let low = 0.1 * vsup
let high = 0.9 * vsup
let bad = 0
let da = v(ap) - v(an)
let db = v(bp) - v(bn)

* a selected, cycle after 5 ns
let ta_r = -1
let ta_f = -1
meas tran ta_r when da=0 rise=1 td=5n
meas tran ta_f when da=0 fall=1 td=5n
let war = ta_r - 10e-12
let waf = ta_f - 10e-12
let a_r0 = -1
let a_f0 = -1
let a_r5 = -1
let a_f5 = -1
meas tran a_r0 trig da val=0 td=$&war rise=1 targ v(y0) val=$&half td=$&war rise=1
meas tran a_f0 trig da val=0 td=$&waf fall=1 targ v(y0) val=$&half td=$&waf fall=1
meas tran a_r5 trig da val=0 td=$&waf fall=1 targ v(y5) val=$&half td=$&waf rise=1
meas tran a_f5 trig da val=0 td=$&war rise=1 targ v(y5) val=$&half td=$&war fall=1

* b selected, cycle after 15 ns
let tb_r = -1
let tb_f = -1
meas tran tb_r when db=0 rise=1 td=15n
meas tran tb_f when db=0 fall=1 td=15n
if ta_r <= 0 or ta_f <= 0 or tb_r <= 0 or tb_f <= 0
  echo "error: no input crossing"
  let bad = 1
end
let wbr = tb_r - 10e-12
let wbf = tb_f - 10e-12
let b_r0 = -1
let b_f0 = -1
let b_r5 = -1
let b_f5 = -1
meas tran b_r0 trig db val=0 td=$&wbr rise=1 targ v(y0) val=$&half td=$&wbr rise=1
meas tran b_f0 trig db val=0 td=$&wbf fall=1 targ v(y0) val=$&half td=$&wbf fall=1
meas tran b_r5 trig db val=0 td=$&wbf fall=1 targ v(y5) val=$&half td=$&wbf rise=1
meas tran b_f5 trig db val=0 td=$&wbr rise=1 targ v(y5) val=$&half td=$&wbr fall=1

if a_r0 <= 0 or a_f0 <= 0 or a_r5 <= 0 or a_f5 <= 0 or b_r0 <= 0 or b_f0 <= 0 or b_r5 <= 0 or b_f5 <= 0
  echo "error: a delay measure failed"
  let bad = 1
end

* input edge at the mux pin
let edge_in = -1
meas tran edge_in trig v(ap) val=$&low td=5n rise=1 targ v(ap) val=$&high td=5n rise=1

* supply current over three cycles with a selected
let iavg = 1
meas tran iavg avg i(vdut) from=5.1n to=8.85n
if iavg >= 1
  echo "error: supply current measure failed"
  let bad = 1
end

* pin charge over one rising edge: ap selected, bp idle, then the reverse
let q_a_sel = -1
let q_b_idle = -1
let q_a_idle = -1
let q_b_sel = -1
meas tran q_a_sel integ i(vqap) from=5.0n to=5.6n
meas tran q_b_idle integ i(vqbp) from=5.3n to=5.9n
meas tran q_a_idle integ i(vqap) from=15.0n to=15.6n
meas tran q_b_sel integ i(vqbp) from=15.3n to=15.9n

if bad = 0
  let delay_rise = 0.5e12 * (a_r0 + a_r5)
  let delay_fall = 0.5e12 * (a_f0 + a_f5)
  let diff = vector(4)
  let diff[0] = 1e12 * abs(a_r0 - a_f0)
  let diff[1] = 1e12 * abs(a_r5 - a_f5)
  let diff[2] = 1e12 * abs(b_r0 - b_f0)
  let diff[3] = 1e12 * abs(b_r5 - b_f5)
  let skew = vector(4)
  let skew[0] = 1e12 * abs(a_r0 - b_r0)
  let skew[1] = 1e12 * abs(a_f0 - b_f0)
  let skew[2] = 1e12 * abs(a_r5 - b_r5)
  let skew[3] = 1e12 * abs(a_f5 - b_f5)
  let rise_fall_diff = vecmax(diff)
  let sel_skew = vecmax(skew)
  let power = iavg * vsup * 1e6
  let edge = edge_in * 1e12
  let cin_a_sel = q_a_sel / vsup * 1e15
  let cin_b_idle = q_b_idle / vsup * 1e15
  let cin_a_idle = q_a_idle / vsup * 1e15
  let cin_b_sel = q_b_sel / vsup * 1e15
  echo "delay_rise_ps = $&delay_rise"
  echo "delay_fall_ps = $&delay_fall"
  echo "rise_fall_diff_ps = $&rise_fall_diff"
  echo "sel_skew_ps = $&sel_skew"
  echo "power_uw = $&power"
  echo "input_edge_10_90_ps = $&edge"
  echo "cin_selected_ff = $&cin_a_sel $&cin_b_sel"
  echo "cin_idle_ff = $&cin_a_idle $&cin_b_idle"
end
.endc
.end
