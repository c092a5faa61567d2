* Charge pump: current steering, replica-trimmed sink, dump follower
.subckt cp up upb dn dnb band freeze preset vc ibias vdd vss

* The 2T band runs on the main units alone (40 uA) and the T band adds the band leg (50 uA). The
* replica is a quarter of the main path in both bands, fingers and switches alike, so its current
* density matches the main path's wherever the trim holds it.

* control logic
xholdb freeze preset vss vss vdd vdd holdb sky130_fd_sc_hd__nor2_1
xhold holdb vss vss vdd vdd hold sky130_fd_sc_hd__inv_1
xbandb band vss vss vdd vdd bandb sky130_fd_sc_hd__inv_1
xpresetb preset vss vss vdd vdd presetb sky130_fd_sc_hd__inv_1

* bias input and mirrors
XMPB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 10 uA at 1 uA/um, gm/ID 10, wide for a 0.2 V Vdsat
XMPM vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 10 uA, the trim corrects a few percent
XMND vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1.25 uA/um at L 1, gm/ID about 14
XMPA vba ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA reference for the nmos tails
XMNA vba vba vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA/um, tails copy it at the same density

* up units, 40 uA at 1 uA/um, and the 10 uA band leg
XMPU1 su ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ L 1 for gm*ro near 500
XMPU2 su gpb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ 2.5 um fingers, so the replica's band leg is one of them

* down units, 40 uA at 1.25 uA/um, and the 10 uA band leg
XMNU1 sd vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ gm/ID 15, Vdsat 0.1 V for vc down to 0.3 V
XMNU2 sd gnb vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 2 um fingers, as the replica's band leg

* band leg gates, minimum size, static, on in the T band
XMBP1 gpb bandb ibias vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP2 gpb band ibias vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP3 gpb bandb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN1 gnb bandb vbn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN2 gnb band vbn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN3 gnb band vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* up steering
XMSU1 ua upb su vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ lvt, so a 120 ps upb pulse at ss still turns it on, W 4 keeps 50 uA in saturation at vc 1.4 V
XMSU2 ub up su vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMEU vc hold ua vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ series hold switch
XMDU dump vss ub vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ copies XMEU so both branches steer at the drive crossing
XMHU dump holdb su vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* down steering
XMSD1 da dn sd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ lvt, gate area close to the pmos switch
XMSD2 db dnb sd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMED vc holdb da vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ series hold switch
XMDD dump vdd db vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XMHD dump hold sd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* replica, a quarter of the main path in both bands, switches always on
* The trim holds rep at vc, so the down units copy the up units at the drain voltages they see in use.
XMPR rsu ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ two fingers of XMPU1, 10 uA
XMPR2 rsu gpb vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one finger of XMPU2
XMRU1 rua vss rsu vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter of XMSU1 and XMEU
XMRU2 rep vss rua vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD2 rep vdd rda vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quarter of XMSD1 and XMED
XMRD1 rda vdd rsd vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR rsd vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two fingers of XMNU1
XMNR2 rsd gnb vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of XMNU2
* rep pole, 50 fF
* At 0.5 pF the trim took about 30 ns to follow VC, so after a fast acquisition the down current
* stayed up to 55% high and carried VC past lock. 50 fF follows within a few mV and still settles
* the trim loop in under 20 ns.
XCR rep vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* vbn trim, nmos half
* Each pair drives vbn from both drains, one side through a fold and one through the sub mirror, so
* the trim adds nothing at balance whichever pair is active.
XMTN0 tn vba vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 4 uA tail
XMTN1 fold rep tn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt pair works from vc 0.75 V up
XMTN2 fold2 vc tn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTF1 fold fold vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 folds, short L keeps their poles fast
XMTF2 vbn fold vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTF3 fold2 fold2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTF4 sub fold2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbn trim, pmos half
XMTP0 tp ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA tail
XMTP1 sub rep tp vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt pair works up to vc 1.1 V at ss
XMTP2 vbn vc tp vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTS1 sub sub vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 subtracting mirror
XMTS2 vbn sub vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dump follower, nmos half
XMFN0 bn vba vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 20 uA tail
XMFN1 bnd vc bn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt, 2.5 uA/um, gm/ID about 15
XMFN2 dump dump bn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFL1 bnd bnd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1.25 uA/um, wide to keep VSG low
XMFL2 dump bnd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* dump follower, pmos half
XMFP0 bp ibias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 20 uA tail
XMFP1 bpd vc bp vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt, works down to vc 0 V
XMFP2 dump dump bp vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMFL3 bpd bpd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA/um
XMFL4 dump bpd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds dump through the short one-sided pulses
XCD dump vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* preset
XMPS vc presetb vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ L 0.3 cuts the off leakage at 125 C, 2 pF still settles in under 10 ns

* wire load
Cw_su su vss 1f
Cw_sd sd vss 1f
Cw_ua ua vss 1f
Cw_da da vss 1f
Cw_dump dump vss 1f
Cw_ibias ibias vss 1f
Cw_vbn vbn vss 1f
Cw_rep rep vss 1f
Cw_fold fold vss 1f
.ends cp
