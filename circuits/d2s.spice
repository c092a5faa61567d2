* d2s: differential to single-ended phase buffer

.subckt d2s inp inn y vdd vss

* input inverters
* nfet L 0.3 for matching: 1.2 ps slow-edge sigma, 5.7 ps at 0.42/0.15
* pfet 1.26 puts the trip point at 0.88 V
XMN1 xn inp vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 xn inp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN2 xp inn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 xp inn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* cross-coupled pair
* A third of the input stage, so it pulls xn and xp to the crossing but never latches.
XMN3 xp xn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 xp xn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN4 xn xp vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 xn xp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output driver
* 20 fF in 55 ps, fall sigma 1.1 ps (2.3 ps at Wn 1.0)
* Wp/Wn 2.4 centres rise minus fall between the slow and fast corners
XMN5 y xn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMP5 y xn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38

* wire load
Cwxn xn 0 1f
* wire load
Cwxp xp 0 1f

.ends d2s
