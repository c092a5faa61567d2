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
XMN1 n1 qbu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ nor pull-up, reset delay
XMN2 rst qbd n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ swapped stack half
XMN3 n2 qbd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ nor pull-up, reset delay
XMN4 rst qbu n2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ swapped stack half
XMN5 rst qbu vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor pull-down, release edge
XMN6 rst qbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nor pull-down, release edge

* switch drives
* up leaves through three inverters and upb through two plus a pass gate, so the pair
* switches together. The c-stage widths were trimmed at tt against the skew figures.
XMPap Pa qbu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rise skew trim, tt
XMPan Pa qbu vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fall skew trim, tt
XMPbp Pm Pa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the final stage
XMPbn Pm Pa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the final stage
XMPcp Pk qbu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ rise skew trim, tt
XMPcn Pk qbu vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ fall skew trim, tt
XMPtp Pj vss Pk vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pass gate stands in for one inversion
XMPtn Pj vdd Pk vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, falling edges
XMPep Pj Pm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, pulls the pair together
XMPen Pj Pm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMPfp Pm Pj vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMPfn Pm Pj vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMPgp up Pm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 fF switch gate in about 20 ps
XMPgn up Pm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 fF switch gate
XMPhp upb Pj vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the g stage
XMPhn upb Pj vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the g stage
XMPrp qup qbu vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ flag tap, light load on qb
XMPrn qup qbu vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ flag tap
XMQap Qa qbd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rise skew trim, tt
XMQan Qa qbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fall skew trim, tt
XMQbp Qm Qa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the final stage
XMQbn Qm Qa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the final stage
XMQcp Qk qbd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ rise skew trim, tt
XMQcn Qk qbd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ fall skew trim, tt
XMQtp Qj vss Qk vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pass gate stands in for one inversion
XMQtn Qj vdd Qk vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, falling edges
XMQep Qj Qm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper, pulls the pair together
XMQen Qj Qm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMQfp Qm Qj vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMQfn Qm Qj vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMQgp dn Qm vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 fF switch gate in about 20 ps
XMQgn dn Qm vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 fF switch gate
XMQhp dnb Qj vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the g stage
XMQhn dnb Qj vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the g stage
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
