* closed-loop set-up shared by the loop benches: supplies, clock, the IP and its loads
.include ../circuits/dll.spice

* supplies: the IP alone on vsup, bench drivers apart
* ripple is the peak amplitude of the 50 MHz supply ripple that starts at tripple.
.param ripple=0 tripple=1
Vsup vsup_dc 0 {vdd}
Vripple vdd vsup_dc dc 0 sin(0 {ripple} 50e6 {tripple})
Vdrv vdrv 0 {vdd}

* The ripple window has no step limit of its own and runs on the deck's maximum step. A tick
* source with a corner every 25 ps gave it 230 points a cycle, but twice stopped the tt run with
* "Timestep too small" right after one of its corners.

* input clock
* Each deck that includes this file drives clk_src, through Rclk, from its own source.
Rclk clk_src clk_in 50

* control levels into the IP through kit buffers
xpresetdrv ctl_preset 0 0 vdrv vdrv preset sky130_fd_sc_hd__buf_2
xrundrv ctl_run 0 0 vdrv vdrv run sky130_fd_sc_hd__buf_2
xendrv ctl_en 0 0 vdrv vdrv clk_en sky130_fd_sc_hd__buf_2
xbanddrv ctl_band 0 0 vdrv vdrv band sky130_fd_sc_hd__buf_2
xfreezedrv ctl_freeze 0 0 vdrv vdrv freeze sky130_fd_sc_hd__buf_2
xlockeddrv ctl_locked 0 0 vdrv vdrv locked sky130_fd_sc_hd__buf_2
xstrobedrv ctl_strobe 0 0 vdrv vdrv strobe sky130_fd_sc_hd__buf_2
xswapdrv ctl_swap 0 0 vdrv vdrv swap sky130_fd_sc_hd__buf_2
xrng0drv ctl_rng0 0 0 vdrv vdrv rng0 sky130_fd_sc_hd__buf_2
xrng1drv ctl_rng1 0 0 vdrv vdrv rng1 sky130_fd_sc_hd__buf_2
xrng2drv ctl_rng2 0 0 vdrv vdrv rng2 sky130_fd_sc_hd__buf_2

xdll clk_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 presc_clk up_wide dn_wide slip harm vc_high vc_low clk_en preset run band rng0 rng1 rng2 strobe freeze locked swap vdd 0 dll

* outputs: 20 fF each, control block inputs one flip-flop each
Cph0 ph0 0 20f
Cph1 ph1 0 20f
Cph2 ph2 0 20f
Cph3 ph3 0 20f
Cph4 ph4 0 20f
Cph5 ph5 0 20f
Cph6 ph6 0 20f
Cph7 ph7 0 20f
Cph8 ph8 0 20f
Cph9 ph9 0 20f
Cpresc presc_clk 0 2f
Cupw up_wide 0 2f
Cdnw dn_wide 0 2f
Cslip slip 0 2f
Charm harm 0 2f
Chigh vc_high 0 2f
Clow vc_low 0 2f

.ic v(xdll.vc)={vdd}

.options method=trap reltol=2e-3 klu
.save v(xdll.ref) v(xdll.fed) v(xdll.up) v(xdll.dn) v(up_wide) v(dn_wide) v(xdll.vc) v(vdd) i(vsup)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(slip) v(clk_in) v(harm)
+ v(clk_en) v(preset) v(run) v(swap) v(locked) v(vc_high) v(vc_low) v(xdll.tap0) v(xdll.tap5)
+ v(xdll.first) v(xdll.fedseen) v(xdll.refseen) v(xdll.tapread)
