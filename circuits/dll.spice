* quorum-taps top level
.include vcdl.spice
* slip follows dn_wide: the detector's lost-edge latch, which the control block restarts on.
.subckt dll clk_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 presc_clk up_wide dn_wide slip harm clk_en preset run band rng0 rng1 rng2 freeze vdd vss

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

* band dividers and detector
xrunb run vss vss vdd vdd divrst sky130_fd_sc_hd__inv_1
xdivref tap0 divrst band ref vdd vss bdiv
xdivfed tap5 divrst band fed vdd vss bdiv
xpfd ref fed run up upb dn dnb up_wide dn_wide slip vdd vss pfd

* pump, reference and loop capacitor
xcp up upb dn dnb band freeze preset vc ibias_cp vdd vss cp
xiref ibias_cp ibias_line vdd vss iref
* 0.5 pF, 15.8 um square, for a detector gain of about 0.03 (T) and 0.045 (2T) with 20 and 40 uA
* The bias and the pump trim lag VC by tens of ns, which rang the loop at twice this gain.
xcloop vc vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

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
.ends dll
