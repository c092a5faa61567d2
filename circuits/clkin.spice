* clkin: input buffer, retimed clock gate and single-to-differential stage

.subckt clkin clk_in clk_en inp inn vdd vss

* input buffer
* Two equal kit inverters. Their rise-minus-fall errors reach 11 ps each but cancel to 4 ps.
Xbuf1 clk_in vss vss vdd vdd clk_inv sky130_fd_sc_hd__clkinv_2
Xbuf2 clk_inv vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkinv_2

* enable retiming
* Both flops are clocked on the falling input edge (rising clk_inv). en must move
* after sp and sn have settled low and before the next rising edge reaches them, so
* that the first and last passed pulses are full. The buffer on en moves it away from
* the early end of that window, where the flop alone left only 51 ps at ff.
Xsync1 clk_inv clk_en vss vss vdd vdd en_meta sky130_fd_sc_hd__dfxtp_1
Xsync2 clk_inv en_meta vss vss vdd vdd en_flop sky130_fd_sc_hd__dfxtp_1
Xendelay en_flop vss vss vdd vdd en sky130_fd_sc_hd__buf_2
Xenb en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1

* true path, two inverters
* 0.84/1.68 inverters, 44 ps a stage with rise and fall within 1 ps
XMN1 true_mid clk_buf vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 true_mid clk_buf vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN2 sp true_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 sp true_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* complement path, pass gate and inverter
* pfet 2.2 offsets the slower rise after the pass gate, sn rise and fall within 1 ps
XMN3 clk_buf vdd comp_mid vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3 clk_buf vss comp_mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN4 sn comp_mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4 sn comp_mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98

* cross-coupled pair on sp and sn
XMN5 sn sp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 sn sp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN6 sp sn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6 sp sn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* gate for inp, held high when disabled
* The two gates and output inverters are mirror images, so each output edge passes
* one pfet and one nfet stage and the gate adds no duty distortion at any corner.
XMP7 inp_pre_high sp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP8 inp_pre enb inp_pre_high vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN8 inp_pre en inp_pre_low vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN7 inp_pre_low sp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP9 inp_pre en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off, matches the hold device on inn_pre
XMN9 inp_pre vss vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate for inn, held low when disabled
XMP10 inn_pre_high sn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP11 inn_pre enb inn_pre_high vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN11 inn_pre en inn_pre_low vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN10 inn_pre_low sn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN12 inn_pre enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* off, matches the hold device on inp_pre
XMP12 inn_pre vdd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output drivers
* nfet 1.1 sets inp and inn skew to -1.5 ps at ss and +2.7 ps at ff
XMN15 inp inp_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMP15 inp inp_pre vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN16 inn inn_pre vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XMP16 inn inn_pre vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* cross-coupled pair on inp and inn
XMN13 inn inp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP13 inn inp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN14 inp inn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP14 inp inn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire load
Cwsp sp 0 1f
* wire load
Cwsn sn 0 1f

.ends clkin
