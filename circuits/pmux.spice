* pmux: differential 2:1 phase mux

.subckt pmux ap an bp bn sel selb yp yn vdd vss

* input inverters
* Every input drives its own inverter, so a tap sees the same load whether selected or not.
* nfet L 0.3: 1.25 ps sigma on a 150 ps tap edge, trip 0.89 V with the 1.68 pfet
XMN1 ap_inv ap vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 ap_inv ap vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN2 an_inv an vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 an_inv an vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN3 bp_inv bp vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3 bp_inv bp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN4 bn_inv bn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4 bn_inv bn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* yp from a
* stacked 0.84/1.68 drive two d2s pins (7 fF), 1.26/2.52 buys 0.3 ps sigma for 30 uW
XMP5 yp_a_high ap_inv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP6 yp sel yp_a_high vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN6 yp selb yp_a_low vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN5 yp_a_low ap_inv vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* yp from b
XMP7 yp_b_high bp_inv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP8 yp selb yp_b_high vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN8 yp sel yp_b_low vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN7 yp_b_low bp_inv vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* yn from a
XMP9 yn_a_high an_inv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP10 yn sel yn_a_high vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN10 yn selb yn_a_low vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN9 yn_a_low an_inv vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* yn from b
XMP11 yn_b_high bn_inv vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP12 yn selb yn_b_high vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN12 yn sel yn_b_low vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN11 yn_b_low bn_inv vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire load
Cwap_inv ap_inv 0 0.5f
* wire load
Cwan_inv an_inv 0 0.5f
* wire load
Cwbp_inv bp_inv 0 0.5f
* wire load
Cwbn_inv bn_inv 0 0.5f

.ends pmux
