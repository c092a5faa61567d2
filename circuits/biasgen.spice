* biasgen: quasi-linear bias for the delay cells, I = A/(B - VC)

.subckt biasgen vc ibias vbn vbp vdd vss

* reference input and its mirrors
XMR1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; reference diode, L 1 for mirror accuracy
XMR2 vbf ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18  ; 2 uA into the floor diode
XMR3 flim ibias vdd vdd sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; about 0.05 uA, limits the follower
XMR4 vbf vbf vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; vbf near 0.75 V

* cascode holds the branch drains near 1.2 V
XMK1 vbp vdd sum vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; lvt, holds the branch drains near 1.2 V

* floor current
XMF1 sum vbf vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.45 nf=1 ad=0.4205 as=0.4205 pd=3.48 ps=3.48  ; floor, sets the longest delay

* small W/L branch
XMG1 sum vc vss vss sky130_fd_pr__nfet_01v8 L=5.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; low gain, about 3 uA between 0.6 and 1.5 V

* diode-stacked branch, on above about two thresholds
XMT1 sum vc stack vss sky130_fd_pr__nfet_01v8 L=0.5 W=4.3 nf=1 ad=1.247 as=1.247 pd=9.18 ps=9.18  ; on near 1.2 V, steepens the top end
XMT2 stack stack vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98  ; diode under the stacked device

* body-driven branch in deep n-well
* VC sees only the follower gate. The follower sources at most the flim current, and the clamp
* diode then holds pwell below 0.4 V so the source junction of XMB1 never conducts from VC.
XMB1 sum vbf vss pwell sky130_fd_pr__nfet_01v8 L=1 W=0.76 nf=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1  ; 1 to 3 uA as the p-well rises to its clamp
XMB2 flim vc pwell vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; lvt, p-well follows at about half of VC
XMB3 pwell pwell vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; wide lvt clamp, under 0.4 V at the follower limit when cold

* summing diode and vbn copy
XMD1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.7 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; half the stage 1 starving pair
XMD2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.7 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; half the stage 1 starving device

* decoupling
XC1 vbp vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC2 vbn vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10

.ends biasgen
