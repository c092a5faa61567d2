bias sweep: the three VC branches of biasgen against VC, drains held at the cascode level
* Sizes follow circuits/biasgen.spice. Each branch drains into its own 1.2 V source so its
* current can be read on its own.

Vdd vdd 0 {vdd}
Vvc vc 0 0.9
Iref ibias 0 10u

* reference mirror and floor bias
XMR1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 vbf ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMR3 flim ibias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMR4 vbf vbf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* branch drains
Vsf sf 0 1.2
Vsg sg 0 1.2
Vst st 0 1.2
Vsb sb 0 1.2

* floor
XMF1 sf vbf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* small W/L
XMG1 sg vc 0 0 sky130_fd_pr__nfet_01v8 L=5.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* diode-stacked
XMT1 st vc stack 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4.3 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18
XMT2 stack stack 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98

* body-driven, follower and clamp
XMB1 sb vbf 0 pwell sky130_fd_pr__nfet_01v8 L=1 W=0.76 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1
XMB2 flim vc pwell 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 pwell pwell 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.options method=trap
.control
set num_threads=1
op
let vt = v(vdd)
set vtop = "$&vt"
dc vvc 0 $vtop 0.05
let floor_ua = -i(vsf) * 1e6
let small_ua = -i(vsg) * 1e6
let stack_ua = -i(vst) * 1e6
let body_ua = -i(vsb) * 1e6
let sum_ua = floor_ua + small_ua + stack_ua + body_ua
let pwell_v = v(pwell)
set wr_singlescale
set wr_vecnames
wrdata bias_branches.txt floor_ua small_ua stack_ua body_ua sum_ua pwell_v
print vc floor_ua small_ua stack_ua body_ua sum_ua pwell_v
.endc
.end
