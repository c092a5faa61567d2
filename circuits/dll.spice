* quorum-taps top level
.include vcdl.spice
* slip follows dn_wide: the detector's lost-edge latch, which the control block restarts on.
.subckt dll clk_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 presc_clk up_wide dn_wide slip harm vc_high vc_low clk_en preset run band rng0 rng1 rng2 strobe freeze locked swap vdd vss

* input and line
xclkin clk_in clk_en inp inn vdd vss clkin
xline inp inn vc ibias_line band rng0 rng1 rng2 c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n tap0 tap5 harm vdd vss vcdl

* phase order
* band low takes input a (T band, cell k gives phases 2k and 2k+5), band high input b (2T band, 4k and 4k+5)
xbandb band vss vss vdd vdd bandb sky130_fd_sc_hd__inv_2
xmux0 c0p c0n c0p c0n band bandb y0p y0n vdd vss pmux
xmux1 c3n c3p c4n c4p band bandb y1p y1n vdd vss pmux
xmux2 c1p c1n c3p c3n band bandb y2p y2n vdd vss pmux
xmux3 c4n c4p c2n c2p band bandb y3p y3n vdd vss pmux
xmux4 c2p c2n c1p c1n band bandb y4p y4n vdd vss pmux

* outputs
xout0 y0p y0n ph0 vdd vss d2s
xout1 y1p y1n ph1 vdd vss d2s
xout2 y2p y2n ph2 vdd vss d2s
xout3 y3p y3n ph3 vdd vss d2s
xout4 y4p y4n ph4 vdd vss d2s
xout5 y0n y0p ph5 vdd vss d2s
xout6 y1n y1p ph6 vdd vss d2s
xout7 y2n y2p ph7 vdd vss d2s
xout8 y3n y3p ph8 vdd vss d2s
xout9 y4n y4p ph9 vdd vss d2s

* start of the feedback side
* run reaches the tap5 domain through two flops and opens the first gate on tap5, so the
* feedback divider starts on a whole tap5 pulse.
xrunb run vss vss vdd vdd divrst sky130_fd_sc_hd__inv_1
xsync1 tap5 vdd run vss vss vdd vdd fedsync sky130_fd_sc_hd__dfrtp_1
xsync2 tap5 fedsync run vss vss vdd vdd fedgo sky130_fd_sc_hd__dfrtp_1
xgatef1 tap5 fedgo vss vss vdd vdd fedck1 sky130_fd_sc_hd__dlclkp_2
xgater1 tap0 vdd vss vss vdd vdd refck1 sky130_fd_sc_hd__dlclkp_2

* equal clock paths: delay, then the capture gate
* The delay puts the reference side's capture after the feedback divider's first edge has set
* fedseen, so in the T band the first reference edge after that edge is always caught, up to a
* line delay of about T plus 250 ps at tt.
xdf1 fedck1 vss vss vdd vdd fedd1 sky130_fd_sc_hd__clkbuf_1
xdf2 fedd1 vss vss vdd vdd fedd2 sky130_fd_sc_hd__clkbuf_1
xdf3 fedd2 vss vss vdd vdd fedd3 sky130_fd_sc_hd__clkbuf_1
xdf4 fedd3 vss vss vdd vdd fedck2 sky130_fd_sc_hd__clkbuf_1
xdr1 refck1 vss vss vdd vdd refd1 sky130_fd_sc_hd__clkbuf_1
xdr2 refd1 vss vss vdd vdd refd2 sky130_fd_sc_hd__clkbuf_1
xdr3 refd2 vss vss vdd vdd refd3 sky130_fd_sc_hd__clkbuf_1
xdr4 refd3 vss vss vdd vdd refck2 sky130_fd_sc_hd__clkbuf_1
xgatef2 fedck2 vdd vss vss vdd vdd fedck3 sky130_fd_sc_hd__dlclkp_2
xgater2 refck2 fedseen vss vss vdd vdd refck3 sky130_fd_sc_hd__dlclkp_2

* fedseen: set by the first feedback pulse, cleared with run low
* In the 2T band the set path is one buffer, shorter than the capture path, so a tap0 edge that
* comes just after the first feedback edge is still caught. With four buffers fedseen came too
* late at ss, where D at VDD is only 183 ps short of 2T, the reference divider started one tap0
* edge late and the loop paired edges three input periods apart.
xsetd1 fedck1 vss vss vdd vdd setlate sky130_fd_sc_hd__clkbuf_1
xsett fedck1 bandb vss vss vdd vdd sett_b sky130_fd_sc_hd__nand2_1
xset2 setlate band vss vss vdd vdd set2_b sky130_fd_sc_hd__nand2_1
xseen sett_b set2_b seenhold vss vss vdd vdd fedseen sky130_fd_sc_hd__nand3_1
xseenh fedseen run vss vss vdd vdd seenhold sky130_fd_sc_hd__nand2_1
* the same loads on the reference side
xdsett refck1 vdd vss vss vdd vdd dsett sky130_fd_sc_hd__nand2_1
xdsetd refck1 vss vss vdd vdd dsetd sky130_fd_sc_hd__clkbuf_1

* D against T, read while the line fills
* A copy of the 2T set path carries tap5 to a flop clocked where the capture gate is clocked,
* so the reading and the capture share one threshold. With the harmonic sample (c2 at tap0)
* the line delay reads above T when the sample is high or the copy is low at the capture
* clock, over 0.5 T to 2 T. The reading is held from run onwards, and swap inverts it.
xreadg tap5 vdd vss vss vdd vdd readck sky130_fd_sc_hd__dlclkp_2
xreadd1 readck vss vss vdd vdd readlate sky130_fd_sc_hd__clkbuf_1
xreadn1 readlate vdd vss vss vdd vdd read_b sky130_fd_sc_hd__nand2_1
xreadn2 read_b vdd vdd vss vss vdd vdd readcopy sky130_fd_sc_hd__nand3_1
xread refck2 readcopy vss vss vdd vdd tapread sky130_fd_sc_hd__dfxtp_1
xabove harm tapread vss vss vdd vdd above sky130_fd_sc_hd__nand2b_1
xswap above swap vss vss vdd vdd above_sw sky130_fd_sc_hd__xor2_1
xfirst above_sw band vss vss vdd vdd first_live sky130_fd_sc_hd__or2b_1
xhold first_live run vss vss vdd vdd first sky130_fd_sc_hd__dlxtn_1

* one reference pulse held back when D reads below T
xrefgo first refseen vss vss vdd vdd refgo sky130_fd_sc_hd__or2_1
xrsi refck3 vss vss vdd vdd refck3_b sky130_fd_sc_hd__inv_1
xrs refck3_b refhold vss vss vdd vdd refseen sky130_fd_sc_hd__nand2_1
xrsh refseen run vss vss vdd vdd refhold sky130_fd_sc_hd__nand2_1

* tap loads matched to the other side
* tap0 gets dummy clock pins for the two run flops and the reading gate on tap5, and the
* feedback side gets a dummy for each pin that the reference side drives.
xdtap0a tap0 vss vdd vss vss vdd vdd dtap0a sky130_fd_sc_hd__dfrtp_1
xdtap0b tap0 vss vdd vss vss vdd vdd dtap0b sky130_fd_sc_hd__dfrtp_1
xdtap0c tap0 vss vss vss vdd vdd dtap0c sky130_fd_sc_hd__dlclkp_2
xdread fedck2 vss vss vss vdd vdd dread sky130_fd_sc_hd__dfxtp_1
xdfsi fedck3 vss vss vdd vdd dfsi sky130_fd_sc_hd__inv_1

* band dividers and detector
xdivref refck3 divrst refgo band ref vdd vss bdiv
xdivfed fedck3 divrst vdd band fed vdd vss bdiv
xpfd ref fed run up upb dn dnb up_wide dn_wide slip vdd vss pfd

* fast pump freeze
* After lock a window flag freezes the pump at once and for as long as it is set. The flags are
* flops clocked by the partner's edge, so a stopped reference sets none and VC falls to about 0 V.
xflag up_wide dn_wide vss vss vdd vdd flag sky130_fd_sc_hd__or2_1
xfreeze locked flag freeze vss vss vdd vdd pumpfreeze sky130_fd_sc_hd__a21o_1

* pump, reference and loop capacitor
* 1.25 pF, 25 um square, with 50 uA (T) and 40 uA (2T) for a gain per comparison of about 0.05
* at 800 MHz at tt and 0.08 at ff. The bias lags VC by 11 to 28 ns. With 0.5 pF and 40 uA the ff
* loop at 800 MHz undershot into the VC range where the 2T line drops its edges, and lost its
* pairing. The pump's fixed charge per comparison sets the static error as a time of Q/I, so the
* gain comes down through the capacitor and not the current.
xcp up upb dn dnb band pumpfreeze preset vc ibias_cp vdd vss cp
xiref ibias_cp ibias_line vdd vss iref
xcloop vc vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25
xvccmp vc strobe vc_high vc_low vdd vss vccmp

* frequency counter clock
* The prescaler's TSPC input load changes with its state, so it hangs on its own buffer. Straight
* on clk_in it moved the input edges by about 12 ps in an eight-cycle pattern.
xprescbuf clk_in vss vss vdd vdd clk_count sky130_fd_sc_hd__clkbuf_1
xpresc clk_count vss presc_clk vdd vss presc

* wire load
Cw_vc vc vss 3f
Cw_ref ref vss 2f
Cw_fed fed vss 2f
Cw_tap0 tap0 vss 2f
Cw_tap5 tap5 vss 2f
Cw_refck refck3 vss 2f
Cw_fedck fedck3 vss 2f
* set latch nodes
Cw_refseen refseen vss 1f
Cw_refhold refhold vss 1f
Cw_fedseen fedseen vss 1f
Cw_seenhold seenhold vss 1f
.ends dll
