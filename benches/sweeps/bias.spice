bias sweep: the three VC branches of biasgen against VC, drains held at the cascode level
* Sizes follow circuits/biasgen.spice. Each branch drains into its own 1.2 V source so its
* current can be read on its own.

Vdd vdd 0 {vdd}
Vvc vc 0 0.9
Iref ibias 0 10u

* reference mirror and floor bias
XMR1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR2 vbf ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMR3 flim ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMR5 shift ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMR4 vbf vbf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* branch drains
Vsf sf 0 1.2
Vsg sg 0 1.2
Vst st 0 1.2
Vsb sb 0 1.2

* floor
XMF1 sf vbf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* small W/L
XMG1 sg vc 0 0 sky130_fd_pr__nfet_01v8 L=5.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* diode-stacked
XMT1 st vc stack 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5.2 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
XMT2 stack stack 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.7 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98

* body-driven, level shifter and divider
XMB1 sb vbf 0 pwell sky130_fd_pr__nfet_01v8 L=1 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMB4 shift vc 0 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 flim shift copy 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB1 copy pwell 0 sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XRB2 pwell 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=17.5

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
let copy_v = v(copy)
set wr_singlescale
set wr_vecnames
wrdata bias_branches.txt floor_ua small_ua stack_ua body_ua sum_ua pwell_v copy_v
print vc floor_ua small_ua stack_ua body_ua sum_ua pwell_v
.endc
.end
