* biasgen: quasi-linear bias for the delay cells, I = A/(B - VC)

.subckt biasgen vc ibias band rng0 rng1 rng2 vbn vbp vdd vss

* reference input and its mirrors
XMR1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; reference diode, L 1 for mirror accuracy
XMR2 vbf ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  ; 2 uA into the floor diode
XMR3 flim ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  ; about 1.75 uA, with XRB2 sets the p-well ceiling near 0.36 V
XMR5 shift ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  ; 2 uA into the VC level shifter
XMR4 vbf vbf vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; vbf near 0.75 V

* cascode holds the branch drains near 1.2 V
XMK1 vbp vdd sum vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; lvt, holds the branch drains near 1.2 V

* floor current
XMF1 sum vbf vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18  ; floor, narrowed so that code 0 reaches the 2T band's long end

* small W/L branch
XMG1 sum vc vss vss sky130_fd_pr__nfet_01v8 L=5.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; low gain, on from 0.6 V, about 13 uA at 1.5 V

* diode-stacked branch, on above about two thresholds
XMT1 sum vc stack vss sky130_fd_pr__nfet_01v8 L=0.5 W=5.2 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98  ; on near 1.2 V, steepens the top end, sized for the supply limit at ff
XMT2 stack stack vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.7 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98  ; diode under the stacked device, half its width

* body-driven branch in deep n-well
* VC sees only the gate of XMB4. The p-well is half of a buffered copy of VC, and the follower
* current limit times XRB2 caps it below 0.4 V, so the source junction of XMB1 never conducts.
XMB1 sum vbf vss pwell sky130_fd_pr__nfet_01v8 L=1 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  ; 5 to 9 uA as the p-well rises to its ceiling
XMB4 shift vc vss vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; shifts VC up by one Vsg
XMB2 flim shift copy vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; shifts back down, copy within 0.2 V of VC
XRB1 copy pwell vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5  ; divider top, about 200 kohm
XRB2 pwell vss vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5  ; divider bottom, equal to the top

* summing diode and vbn copy
* vbp and vbn carry about 2 pF of cell gates, and their time constant sets how fast the delay
* follows VC. The diodes have the starving devices' own lengths, because at these short lengths a
* diode of another length lets the cell current drift away from the branch current at low bias.
XMD1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.54 nf=1 ad=0.4466 as=0.4466 pd=3.66 ps=3.66  ; the diode left at code 3, with the code 2 legs half the cells' main leg

* range legs
* The range code widens the summing diode, so the cells mirror a smaller share of the branch
* current: codes 0 to 3 give about 0.65, 0.8, 1 and 1.3 of the code 2 current. Each rng bit high
* turns its leg off (thermometer, rngK = code > K), and vbn follows because XMD2 copies vbp.
XMD1A vbp vbp legs2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.46 nf=1 ad=0.1334 as=0.1334 pd=1.5 ps=1.5  ; with XMD1 gives the W 2 diode of code 2
XMS1A legs2 rng2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; switch, its drop small against the diode's
XMD1B vbp vbp legs1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; code 1, 0.8 of code 2
XMS1B legs1 rng1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as XMS1A
XMD1C vbp vbp legs0 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.58 nf=1 ad=0.1682 as=0.1682 pd=1.74 ps=1.74  ; code 0, 0.65 of code 2
XMS1C legs0 rng0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; as XMS1A

* code 0 in the T band
* The T band runs the cells at twice the 2T band's current, so the same code 0 cannot give the
* T band's long end at ff and keep the 2T line switching at VC 0.3 V. This leg widens the code 0
* diode in the T band only, to about 0.45 of the code 2 current, and the 2T band and codes 1 to
* 3 do not see it.
XMD1D vbp vbp legt1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  ; about 550 ps T-band cell at ff, code 0, VC 0.3 V
XMS1D legt1 band legt2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; on in the T band, two in series so twice XMS1A
XMS1E legt2 rng0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; on at code 0, as XMS1D

XMD2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78  ; 0.8 of the code 2 diode, its larger drain voltage makes up the rest
XMD3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; half the cells' n starving device, as on the p side

* decoupling
* Kept small because the cell gates already tie vbp to vdd and vbn to vss.
XC1 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=5 L=5  ; 5 by 5 um, small against the cell gates
XC2 vbn vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5  ; as XC1

.ends biasgen
