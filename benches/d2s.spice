d2s bench: phase buffers behind a pmux, and a tap buffer on slow edges
.include ../circuits/pmux.spice
.include ../circuits/d2s.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* supplies split off for the power figures
Vmux vdd vdd_mux 0
Vout vdd vdd_out 0

* differential input, 150 ps edges from clkinv_1 with a slew load
Vp_src p_src 0 pulse({vdd} 0 0.2n 150p 150p 475p 1.25n)
Vn_src n_src 0 pulse(0 {vdd} 0.2n 150p 150p 475p 1.25n)
Xp_drv p_src vss vss vdd vdd p_drv sky130_fd_sc_hd__clkinv_1
Xn_drv n_src vss vss vdd vdd n_drv sky130_fd_sc_hd__clkinv_1
Cslew_p p_drv 0 12f
Cslew_n n_drv 0 12f

* static select, a path
Vsel_src sel_src 0 0
Vselb_src selb_src 0 {vdd}
Xsel_drv sel_src vss vss vdd vdd sel sky130_fd_sc_hd__buf_2
Xselb_drv selb_src vss vss vdd vdd selb sky130_fd_sc_hd__buf_2

* output phase pair behind the mux
Xmux p_drv n_drv p_drv n_drv sel selb yp yn vdd_mux vss pmux
* wire load
Cwyp yp 0 1f
* wire load
Cwyn yn 0 1f
Xout0 yp yn y0 vdd_out vss d2s
Xout5 yn yp y5 vdd_out vss d2s
Cload0 y0 0 20f
Cload5 y5 0 20f

* tap buffer straight on the slow edges, pins probed
Vqp p_drv tap_p 0
Vqn n_drv tap_n 0
Xtap tap_p tap_n tap_y vdd vss d2s
* divider clock input
Cdiv tap_y 0 3f

.options method=trap
.control
set num_threads=1
tran 1p 10n 0 5p

meas tran vsup find v(vdd) at=1n
let half = vsup / 2
let low = 0.1 * vsup
let high = 0.9 * vsup
let bad = 0
let dy = v(yp) - v(yn)
let dtap = v(tap_p) - v(tap_n)
let tc_r = -1
let tc_f = -1
meas tran tc_r when dy=0 rise=1 td=5n
meas tran tc_f when dy=0 fall=1 td=5n
if tc_r <= 0 or tc_f <= 0
  echo "error: no input crossing"
  let bad = 1
end
let wr = tc_r - 10e-12
let wf = tc_f - 10e-12
let tap_r0 = -1
meas tran tap_r0 when dtap=0 rise=1 td=5n
let wt = tap_r0 - 10e-12

let r0 = -1
let f0 = -1
let r5 = -1
let f5 = -1
let tap_r = -1
let tap_f = -1
meas tran r0 trig dy val=0 td=$&wr rise=1 targ v(y0) val=$&half td=$&wr rise=1
meas tran f0 trig dy val=0 td=$&wf fall=1 targ v(y0) val=$&half td=$&wf fall=1
meas tran r5 trig dy val=0 td=$&wf fall=1 targ v(y5) val=$&half td=$&wf rise=1
meas tran f5 trig dy val=0 td=$&wr rise=1 targ v(y5) val=$&half td=$&wr fall=1
meas tran tap_r trig dtap val=0 td=$&wt rise=1 targ v(tap_y) val=$&half td=$&wt rise=1
meas tran tap_f trig dtap val=0 td=$&wt fall=1 targ v(tap_y) val=$&half td=$&wt fall=1
if r0 <= 0 or f0 <= 0 or r5 <= 0 or f5 <= 0 or tap_r <= 0 or tap_f <= 0
  echo "error: a delay measure failed"
  let bad = 1
end

* input edge at the mux output
let tr_in = -1
meas tran tr_in trig v(yp) val=$&low td=5n rise=1 targ v(yp) val=$&high td=5n rise=1

* supply current over three cycles
let iout = 1
let imux = 1
meas tran iout avg i(vout) from=5.1n to=8.85n
meas tran imux avg i(vmux) from=5.1n to=8.85n
if iout >= 1 or imux >= 1
  echo "error: supply current measure failed"
  let bad = 1
end

* pin charge over one rising edge
let tap_f0 = -1
meas tran tap_f0 when dtap=0 fall=1 td=$&tap_r0
let q_inp = -1
let q_inn = -1
let qp_from = tap_r0 - 300e-12
let qp_to = tap_r0 + 300e-12
let qn_from = tap_f0 - 300e-12
let qn_to = tap_f0 + 300e-12
meas tran q_inp integ i(vqp) from=$&qp_from to=$&qp_to
meas tran q_inn integ i(vqn) from=$&qn_from to=$&qn_to
if q_inp <= 0 or q_inn <= 0
  echo "error: pin charge measure failed"
  let bad = 1
end

if bad = 0
  let delay_rise = 0.5e12 * (r0 + r5)
  let delay_fall = 0.5e12 * (f0 + f5)
  let diff = vector(2)
  let diff[0] = 1e12 * abs(r0 - f0)
  let diff[1] = 1e12 * abs(r5 - f5)
  let rise_fall_diff = vecmax(diff)
  let tap_diff = 1e12 * (tap_r - tap_f)
  let tap_delay = 0.5e12 * (tap_r + tap_f)
  let edge = tr_in * 1e12
  let power_out = 0.5e6 * iout * vsup
  let power_mux = 1e6 * imux * vsup
  let cin_inp = q_inp / vsup * 1e15
  let cin_inn = q_inn / vsup * 1e15
  echo "delay_rise_ps = $&delay_rise"
  echo "delay_fall_ps = $&delay_fall"
  echo "rise_fall_diff_ps = $&rise_fall_diff"
  echo "tap_delay_ps = $&tap_delay"
  echo "tap_rise_minus_fall_ps = $&tap_diff"
  echo "input_edge_10_90_ps = $&edge"
  echo "power_per_d2s_uw = $&power_out"
  echo "power_pmux_uw = $&power_mux"
  echo "cin_inp_ff = $&cin_inp"
  echo "cin_inn_ff = $&cin_inn"
end
.endc
.end
