* band divider: gated TSPC divide-by-2 with reset and clock bypass

.subckt bdiv clk rst en band y vdd vss

* clock gate
* en starts the divider on a whole clock pulse. Releasing the TSPC reset inside a high clock
* phase would move y at the release, off any clock edge, so reset is only held while the gate
* keeps gclk low.
Xgate clk en vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_2

* mode decode
Xbandrst rst band vss vss vdd vdd divrst sky130_fd_sc_hd__or2b_1
Xbypd rst band vss vss vdd vdd bypd sky130_fd_sc_hd__nor2_1

* Bypass enable follows rst only while gclk is low, so a release with gclk high cannot
* pass a partial pulse.
Xbypl bypd gclk vss vss vdd vdd bypen sky130_fd_sc_hd__dlxtn_1

* TSPC stage 1, input from qb
XM1 s1 qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, toggles at 1 GHz at ss
XM2 x gclk s1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XM1, series pair
XM3 x qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ only discharges x

* stage 2, held low by divrst
XM4 s2 divrst vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset cut, in series with XM5
XM5 yn gclk s2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges yn in the clock-low half
XM6 yn x s3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack, twice unit width
XM7 s3 gclk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack, twice unit width
XM8 yn divrst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, reset is static

* stage 3, qb high in reset
XM9 qb yn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ raises qb once yn falls
XM10 qb gclk s4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clk to qb sets the divide delay
XM11 s4 yn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-stack with XM10

* bypass gate, a copy of stage 3
XM12 zb gclk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ XM12 to XM15 copy stage 3
XM13 zb bypen vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM9
XM14 zb gclk s5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM10
XM15 s5 bypen vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XM11

* output merge, y = not(qb and zb)
XM18 y qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 13 fF load in about 40 ps
XM19 y zb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XM18
XM20 y qb s6 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-stack, falling edge not timed
XM21 s6 zb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two-stack, falling edge not timed

Cwx x vss 1f $ wire load
Cwy yn vss 1f $ wire load
Cwq qb vss 1.5f $ wire load
Cwz zb vss 1.5f $ wire load

.ends bdiv
