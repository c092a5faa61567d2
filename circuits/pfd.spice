* phase-frequency detector with window flags and slip flag

* slip was added to the port list: a ref edge that finds up still high means an edge was lost,
* and the loop may then pair edges one period apart, so the control block restarts on it.
.subckt pfd ref fed run up upb dn dnb up_wide dn_wide slip vdd vss

* run buffering
Xrunb run vss vss vdd vdd runb sky130_fd_sc_hd__inv_1
Xrunn runb vss vss vdd vdd runn sky130_fd_sc_hd__inv_1

* up and dn flops
* The dividers start the feedback side first, so the detector needs no mask of its own.
XMU1 u1 rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset cut, slow edge not timed
XMU2 u2 runb u1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ run cut
XMU3 yu ref u2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in the clock-low half
XMU4 yu rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset pulldown, sets reset pulse
XMU5 yu runb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ run pulldown, static
XMU6 qbu yu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ qb rise ends the reset pulse
XMU7 qbu ref u3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock to qb fall
XMU8 u3 yu vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-stack with the clock device
XMD1 d1 rst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset cut, slow edge not timed
XMD2 d2 runb d1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ run cut
XMD3 yd fed d2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge in the clock-low half
XMD4 yd rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset pulldown, sets reset pulse
XMD5 yd runb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ run pulldown, static
XMD6 qbd yd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ qb rise ends the reset pulse
XMD7 qbd fed d3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock to qb fall
XMD8 d3 yd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-stack with the clock device

* reset: nor of qbu and qbd, halves swapped so both inputs see the same stack
XMN1 n1 qbu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.9 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ nor pull-up, sets the reset pulse, ss held under 150 ps
XMN2 rst qbd n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.9 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ swapped stack half
XMN3 n2 qbd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.9 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ nor pull-up, sets the reset pulse, ss held under 150 ps
XMN4 rst qbu n2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.9 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ swapped stack half
XMN5 rst qbu vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor pull-down, release edge
XMN6 rst qbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor pull-down, release edge

* switch drives
* up and dn leave qb through three inverters and upb and dnb through four, so both paths are
* plain inverters and track over the corners, which a pass gate in the complement did not.
* The b, c and e widths were trimmed against the up and dnb skew at tt, ss and ff with the
* pump's switches as the load.
XMPap Pa qbu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ first of three, light load on qb
XMPan Pa qbu vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ first of three
XMPbp Pm Pa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.84 nf=1 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 $ sets the falling edge of up
XMPbn Pm Pa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.82 nf=1 ad=0.2378 as=0.2378 pd=2.22 ps=2.22 $ sets the rising edge of up
XMPgp up Pm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump switch gate in about 20 ps
XMPgn up Pm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gate
XMPcp Pk qbu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=5.07 nf=1 ad=1.47 as=1.47 pd=10.72 ps=10.72 $ sets the falling edge of upb
XMPcn Pk qbu vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.56 nf=1 ad=0.7424 as=0.7424 pd=5.7 ps=5.7 $ sets the rising edge of upb
XMPdp Pl Pk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast stage, keeps the edges sharp
XMPdn Pl Pk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast stage
XMPep Pj Pl vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.8 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ with c, falling edge of upb
XMPen Pj Pl vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.49 nf=1 ad=1.302 as=1.302 pd=9.56 ps=9.56 $ with c, rising edge of upb
XMPhp upb Pj vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the g stage
XMPhn upb Pj vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the g stage
XMQap Qa qbd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ first of three, light load on qb
XMQan Qa qbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ first of three
XMQbp Qm Qa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.34 nf=1 ad=0.6786 as=0.6786 pd=5.26 ps=5.26 $ sets the falling edge of dn
XMQbn Qm Qa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.87 nf=1 ad=0.2523 as=0.2523 pd=2.32 ps=2.32 $ sets the rising edge of dn
XMQgp dn Qm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump switch gate in about 20 ps
XMQgn dn Qm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the switch gate
XMQcp Qk qbd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.94 nf=1 ad=1.143 as=1.143 pd=8.46 ps=8.46 $ sets the falling edge of dnb
XMQcn Qk qbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ sets the rising edge of dnb
XMQdp Ql Qk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast stage, keeps the edges sharp
XMQdn Ql Qk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast stage
XMQep Qj Ql vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.7 nf=1 ad=1.073 as=1.073 pd=7.98 ps=7.98 $ with c, falling edge of dnb
XMQen Qj Ql vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.12 nf=1 ad=0.6148 as=0.6148 pd=4.82 ps=4.82 $ with c, rising edge of dnb
XMQhp dnb Qj vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the g stage
XMQhn dnb Qj vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the g stage
XMPrp qup qbu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flag tap, light load on qb
XMPrn qup qbu vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ flag tap
XMQrp qdn qbd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flag tap, light load on qb
XMQrn qdn qbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ flag tap

* slip data delay, keeps the slip flop clear of its hold window
XMW1p wu1 qup vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 40 ps a pair
XMW1n wu1 qup vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 40 ps a pair
XMW2p updel wu1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMW2n updel wu1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMW3p wd1 qdn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of W1
XMW3n wd1 qdn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of W1
XMW4p dndel wd1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of W2
XMW4n dndel wd1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of W2

* window flags
XRW1 qup upwin vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 10 kohm, window near 60 ps at tt
XRW2 qdn dnwin vss sky130_fd_pr__res_high_po w=0.35 l=10 $ same as XRW1
XFU qdn upwin runn vss vss vdd vdd up_wide sky130_fd_sc_hd__dfrtp_1
XFD qup dnwin runn vss vss vdd vdd dn_wide sky130_fd_sc_hd__dfrtp_1

* slip flag, with a dummy copy on the fed side
XOS updel slip vss vss vdd vdd slipd sky130_fd_sc_hd__or2_1
XFS ref slipd runn vss vss vdd vdd slip sky130_fd_sc_hd__dfrtp_1
XOT dndel dslip vss vss vdd vdd dslipd sky130_fd_sc_hd__or2_1
XFT fed dslipd runn vss vss vdd vdd dslip sky130_fd_sc_hd__dfrtp_1

Cwyu yu vss 1f $ wire load
Cwyd yd vss 1f $ wire load
Cwqbu qbu vss 1f $ wire load
Cwqbd qbd vss 1f $ wire load
Cwrst rst vss 1f $ wire load

.ends pfd
