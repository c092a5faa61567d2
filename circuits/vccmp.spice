* VC range comparators: clocked trip flags at VDD - 0.45 V and 0.35 V for the range-code search
.subckt vccmp vc strobe vc_high vc_low vdd vss

* Each threshold has a static preamplifier ahead of a StrongARM latch. The input pair never
* switches, so the strobe kicks only the preamplifier's outputs and VC sees almost nothing.
* A NAND or NOR latch holds each decision until the next strobe.

* reference ladder, 36 equal units of about 35 kohm
* Equal units keep the tap ratios exact under the resistors' voltage coefficient and end
* resistance. The taps sit at 27/36 and 7/36 of VDD, exact at 1.8 V and 22 mV and 18 mV off at
* the supply limits.
XRLT1 vdd lt2 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLT2 lt2 lt3 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLT3 lt3 lt4 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLT4 lt4 lt5 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLT5 lt5 lt6 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLT6 lt6 lt7 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLT7 lt7 lt8 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLT8 lt8 lt9 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLT9 lt9 vrh vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM1 vrh lm2 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM2 lm2 lm3 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM3 lm3 lm4 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM4 lm4 lm5 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM5 lm5 lm6 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM6 lm6 lm7 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM7 lm7 lm8 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM8 lm8 lm9 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM9 lm9 lm10 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM10 lm10 lm11 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM11 lm11 lm12 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM12 lm12 lm13 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM13 lm13 lm14 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM14 lm14 lm15 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM15 lm15 lm16 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM16 lm16 lm17 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM17 lm17 lm18 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM18 lm18 lm19 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM19 lm19 lm20 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLM20 lm20 vrl vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLB1 vrl lb2 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLB2 lb2 lb3 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLB3 lb3 lb4 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLB4 lb4 lb5 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLB5 lb5 lb6 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLB6 lb6 lb7 vss sky130_fd_pr__res_xhigh_po_0p35 L=6
XRLB7 lb7 vss vss sky130_fd_pr__res_xhigh_po_0p35 L=6

* high preamplifier, nmos pair near VDD - 0.45 V
XMHA dh1 vc sh vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2 for a few mV of offset, 0.5 uA in weak inversion
XMHB dh2 vrh sh vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRHT sh vss vss sky130_fd_pr__res_xhigh_po_0p35 L=160 $ about 0.9 Mohm, 1 uA tail from the source at 0.9 V
XRHL1 vdd dh1 vss sky130_fd_pr__res_xhigh_po_0p35 L=70 $ 400 kohm, a gain near 5 with 0.2 V drop
XRHL2 vdd dh2 vss sky130_fd_pr__res_xhigh_po_0p35 L=70

* high latch, nmos StrongARM, reset high while strobe is low
XMHT th strobe vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length for speed
XMHI1 ph1 dh1 th vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch offset divides by the preamplifier gain
XMHI2 ph2 dh2 th vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN1 oh1 oh2 ph1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small regeneration pair
XMHN2 oh2 oh1 ph2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHP1 oh1 oh2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHP2 oh2 oh1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMHR1 oh1 strobe vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, resets within 1 ns of the strobe falling
XMHR2 oh2 strobe vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHR3 ph1 strobe vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHR4 ph2 strobe vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* high hold latch, set by oh2 low
* The hold latch sits behind an inverter on each latch output. A latch gate driven straight from
* oh1 or oh2 loads that side according to the held state, and that gave more than 10 mV of memory.
xhi1 oh1 vss vss vdd vdd high_reset sky130_fd_sc_hd__inv_1 $ equal load on both sides in either state
xhi2 oh2 vss vss vdd vdd high_set sky130_fd_sc_hd__inv_1
xhset high_set vc_high vss vss vdd vdd vc_highb sky130_fd_sc_hd__nor2_1
xhrst high_reset vc_highb vss vss vdd vdd vc_high sky130_fd_sc_hd__nor2_1

* low preamplifier, pmos pair near 0.35 V
XMLA dl1 vc sl vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wider than the nmos pair for the same offset
XMLB dl2 vrl sl vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRLT vdd sl vss sky130_fd_pr__res_xhigh_po_0p35 L=130 $ about 0.75 Mohm, 1 uA tail with the source near 1 V
XRLL1 dl1 vss vss sky130_fd_pr__res_xhigh_po_0p35 L=70 $ 400 kohm, as the high side
XRLL2 dl2 vss vss sky130_fd_pr__res_xhigh_po_0p35 L=70

* low latch, pmos StrongARM, reset low while strobe is low
xstrobeb strobe vss vss vdd vdd strobeb sky130_fd_sc_hd__inv_1
XMLT tl strobeb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos widths for similar speed
XMLI1 pl1 dl1 tl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLI2 pl2 dl2 tl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP1 ol1 ol2 pl1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP2 ol2 ol1 pl2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN1 ol1 ol2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLN2 ol2 ol1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLR1 ol1 strobeb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, resets within 1 ns of the strobe falling
XMLR2 ol2 strobeb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLR3 pl1 strobeb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLR4 pl2 strobeb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* low hold latch, set by ol2 high, isolated as the high side
xli1 ol1 vss vss vdd vdd low_resetb sky130_fd_sc_hd__inv_1 $ equal load on both sides in either state
xli2 ol2 vss vss vdd vdd low_setb sky130_fd_sc_hd__inv_1
xlset low_setb vc_lowb vss vss vdd vdd vc_low sky130_fd_sc_hd__nand2_1
xlrst low_resetb vc_low vss vss vdd vdd vc_lowb sky130_fd_sc_hd__nand2_1

* wire load
Cw_vrh vrh vss 1f
Cw_vrl vrl vss 1f
Cw_dh1 dh1 vss 1f
Cw_dh2 dh2 vss 1f
Cw_dl1 dl1 vss 1f
Cw_dl2 dl2 vss 1f
Cw_oh1 oh1 vss 1f
Cw_oh2 oh2 vss 1f
Cw_ol1 ol1 vss 1f
Cw_ol2 ol2 vss 1f
Cw_high_set high_set vss 1f
Cw_high_reset high_reset vss 1f
Cw_low_setb low_setb vss 1f
Cw_low_resetb low_resetb vss 1f
.ends vccmp
