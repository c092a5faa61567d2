* Constant-gm bias reference, two 10 uA sink outputs
.subckt iref ibias_cp ibias_line vdd vss

* core
XM1 nb nb vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L 4 halves the supply sensitivity against L 2, 1.25 uA/um
XM2 pb nb ns vss sky130_fd_pr__nfet_01v8 L=4 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ K = 4
XM3 nb pb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ L 4 for output resistance, 0.25 uA/um
XM4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XR1 ns vss vss sky130_fd_pr__res_high_po W=1 L=25 $ positive tempco, about 8.5 kohm

* outputs
XMO1 ibias_cp nb vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copies XM1
XMO2 ibias_line nb vss vss sky130_fd_pr__nfet_01v8 L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* The pull-up is a 20 um long device so that it draws well under 1 uA once the core runs.
XMS1 st vss vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 st nb vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outpulls XMS1 by far once nb is up
XMS3 pb st vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pb down until nb rises

* wire load
Cw_nb nb vss 1f
Cw_pb pb vss 1f
Cw_ns ns vss 1f
Cw_st st vss 1f
.ends iref
