logic sizing sweeps: inverter trip point, delay and their mismatch against size
Vdd vdd 0 {vdd}
Vdc dc_in 0 0.9
* 150 ps (10-90) tap edge and 60 ps internal edge
Vslow slow 0 pwl(0 0 1n 0 1.1875n {vdd} 3n {vdd} 3.1875n 0)
Vfast fast 0 pwl(0 0 1n 0 1.075n {vdd} 3n {vdd} 3.075n 0)

* trip point set
XMNT0 trip0 dc_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPT0 trip0 dc_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMNT1 trip1 dc_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPT1 trip1 dc_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNT2 trip2 dc_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPT2 trip2 dc_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
XMNT3 trip3 dc_in 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPT3 trip3 dc_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMNT4 trip4 dc_in 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPT4 trip4 dc_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNT5 trip5 dc_in 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPT5 trip5 dc_in vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* input stages on the slow edge, 5 fF load
XMNS0 slow_out0 slow 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS0 slow_out0 slow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Cslow0 slow_out0 0 5f
XMNS1 slow_out1 slow 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPS1 slow_out1 slow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Cslow1 slow_out1 0 5f
XMNS2 slow_out2 slow 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPS2 slow_out2 slow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.04 nf=1 ad=1.462 as=1.462 pd=10.66 ps=10.66
Cslow2 slow_out2 0 5f
XMNS3 slow_out3 slow 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPS3 slow_out3 slow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Cslow3 slow_out3 0 5f
XMNS4 slow_out4 slow 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPS4 slow_out4 slow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cslow4 slow_out4 0 5f
XMNS5 slow_out5 slow 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPS5 slow_out5 slow vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Cslow5 slow_out5 0 5f

* output drivers on the fast edge, 20 fF load
XMND0 drive_out0 fast 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD0 drive_out0 fast vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.65 nf=1 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
Cdrive0 drive_out0 0 20f
XMND1 drive_out1 fast 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMPD1 drive_out1 fast vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
Cdrive1 drive_out1 0 20f
XMND2 drive_out2 fast 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XMPD2 drive_out2 fast vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.4 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38
Cdrive2 drive_out2 0 20f

* clkin stage delays and enable timing at 800 MHz
.include ../../circuits/clkin.spice
Vclk_src clk_src 0 pulse(0 {vdd} 0.5n 60p 60p 565p 1.25n)
Xclk_drv clk_src 0 0 vdd vdd clk_in sky130_fd_sc_hd__clkbuf_4
Ven_src en_src 0 pwl(0 0 3n 0 3.1n {vdd})
Xen_drv en_src 0 0 vdd vdd clk_en sky130_fd_sc_hd__buf_2
Xclkin clk_in clk_en inp inn vdd 0 clkin
Cdcell_p inp 0 4f
Cdcell_n inn 0 4f
* wire load
Cwinp inp 0 2f
* wire load
Cwinn inn 0 2f

.options method=trap
.control
set num_threads=1

* trip points
dc vdc 0.4 1.4 0.0005
meas dc trip_n0p42x0p15_p1p26x0p15_v when v(trip0)=v(dc_in)
meas dc trip_n0p84x0p15_p2p52x0p15_v when v(trip1)=v(dc_in)
meas dc trip_n1p68x0p15_p5p04x0p15_v when v(trip2)=v(dc_in)
meas dc trip_n0p84x0p3_p1p26x0p15_v when v(trip3)=v(dc_in)
meas dc trip_n0p84x0p3_p1p68x0p15_v when v(trip4)=v(dc_in)
meas dc trip_n0p84x0p3_p2p52x0p3_v when v(trip5)=v(dc_in)
wrdata trip_table.txt v(trip0) v(trip1) v(trip2) v(trip3) v(trip4) v(trip5)

* delays
tran 1p 12n 0 2p
meas tran vsup find v(vdd) at=0.5n
let half = vsup / 2
meas tran slow_tphl_n0p42x0p15_p1p26x0p15 trig v(slow) val=$&half rise=1 targ v(slow_out0) val=$&half fall=1
meas tran slow_tplh_n0p42x0p15_p1p26x0p15 trig v(slow) val=$&half fall=1 targ v(slow_out0) val=$&half rise=1
meas tran slow_tphl_n0p84x0p15_p2p52x0p15 trig v(slow) val=$&half rise=1 targ v(slow_out1) val=$&half fall=1
meas tran slow_tplh_n0p84x0p15_p2p52x0p15 trig v(slow) val=$&half fall=1 targ v(slow_out1) val=$&half rise=1
meas tran slow_tphl_n1p68x0p15_p5p04x0p15 trig v(slow) val=$&half rise=1 targ v(slow_out2) val=$&half fall=1
meas tran slow_tplh_n1p68x0p15_p5p04x0p15 trig v(slow) val=$&half fall=1 targ v(slow_out2) val=$&half rise=1
meas tran slow_tphl_n0p84x0p3_p1p26x0p15 trig v(slow) val=$&half rise=1 targ v(slow_out3) val=$&half fall=1
meas tran slow_tplh_n0p84x0p3_p1p26x0p15 trig v(slow) val=$&half fall=1 targ v(slow_out3) val=$&half rise=1
meas tran slow_tphl_n0p84x0p3_p1p68x0p15 trig v(slow) val=$&half rise=1 targ v(slow_out4) val=$&half fall=1
meas tran slow_tplh_n0p84x0p3_p1p68x0p15 trig v(slow) val=$&half fall=1 targ v(slow_out4) val=$&half rise=1
meas tran slow_tphl_n0p84x0p3_p2p52x0p3 trig v(slow) val=$&half rise=1 targ v(slow_out5) val=$&half fall=1
meas tran slow_tplh_n0p84x0p3_p2p52x0p3 trig v(slow) val=$&half fall=1 targ v(slow_out5) val=$&half rise=1
meas tran drive_tphl_n1x0p15_p2p65x0p15 trig v(fast) val=$&half rise=1 targ v(drive_out0) val=$&half fall=1
meas tran drive_tplh_n1x0p15_p2p65x0p15 trig v(fast) val=$&half fall=1 targ v(drive_out0) val=$&half rise=1
meas tran drive_tphl_n1p4x0p15_p3p4x0p15 trig v(fast) val=$&half rise=1 targ v(drive_out1) val=$&half fall=1
meas tran drive_tplh_n1p4x0p15_p3p4x0p15 trig v(fast) val=$&half fall=1 targ v(drive_out1) val=$&half rise=1
meas tran drive_tphl_n1p8x0p15_p4p4x0p15 trig v(fast) val=$&half rise=1 targ v(drive_out2) val=$&half fall=1
meas tran drive_tplh_n1p8x0p15_p4p4x0p15 trig v(fast) val=$&half fall=1 targ v(drive_out2) val=$&half rise=1

* clkin: rise minus fall delay per stage, from clk_in at 8 ns on
let d = v(inp) - v(inn)
let ds = v(xclkin.sp) - v(xclkin.sn)
meas tran t_in_r when v(clk_in)=$&half rise=1 td=8n
meas tran t_in_f when v(clk_in)=$&half fall=1 td=8n
meas tran t_inv_r when v(xclkin.clk_inv)=$&half fall=1 td=8n
meas tran t_inv_f when v(xclkin.clk_inv)=$&half rise=1 td=8n
meas tran t_buf_r when v(xclkin.clk_buf)=$&half rise=1 td=8n
meas tran t_buf_f when v(xclkin.clk_buf)=$&half fall=1 td=8n
meas tran t_s2d_r when ds=0 rise=1 td=8n
meas tran t_s2d_f when ds=0 fall=1 td=8n
meas tran t_out_r when d=0 rise=1 td=8n
meas tran t_out_f when d=0 fall=1 td=8n
let stage_buffer1_ps = 1e12 * ((t_inv_f - t_in_f) - (t_inv_r - t_in_r))
let stage_buffer2_ps = 1e12 * ((t_buf_f - t_inv_f) - (t_buf_r - t_inv_r))
let stage_s2d_ps = 1e12 * ((t_s2d_f - t_buf_f) - (t_s2d_r - t_buf_r))
let stage_gate_ps = 1e12 * ((t_out_f - t_s2d_f) - (t_out_r - t_s2d_r))
print stage_buffer1_ps stage_buffer2_ps stage_s2d_ps stage_gate_ps

* enable timing: en must move after sp and sn settle and before the next edge reaches them
meas tran t_en when v(xclkin.en)=$&half rise=1
meas tran t_enb when v(xclkin.enb)=$&half fall=1
meas tran t_fall when v(clk_in)=$&half fall=1 td=3n
meas tran t_sp_settle when v(xclkin.sp)=0.18 fall=1 td=3n
let t_en_last = t_en
if t_enb > t_en
  let t_en_last = t_enb
end
let t_fall_last = t_fall
let n_before = 0
dowhile t_fall_last + 1.25e-9 < t_en
  let t_fall_last = t_fall_last + 1.25e-9
  let n_before = n_before + 1
end
let sp_lag = t_sp_settle - t_fall
meas tran t_sp_rise when v(xclkin.sp)=$&half rise=1 td=3n
meas tran t_rise when v(clk_in)=$&half rise=1 td=3n
let enable_early_margin_ps = 1e12 * (t_en - t_fall_last - sp_lag)
let enable_late_margin_ps = 1e12 * (t_fall_last + 0.625e-9 + (t_sp_rise - t_rise) - t_en_last)
print enable_early_margin_ps enable_late_margin_ps

* delay waveforms into the run folder
wrdata delay_table.txt v(slow_out0) v(slow_out1) v(slow_out2) v(slow_out3) v(slow_out4) v(slow_out5) v(drive_out0) v(drive_out1) v(drive_out2)
.endc
.end
