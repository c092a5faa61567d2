model loop: the whole dll on transistors, started with VC off its lock value
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/circuits/dll.spice

.param fin=@FIN@ bandlevel=@BANDLEVEL@ code=@CODE@

* supplies: the IP alone on vsup, bench drivers apart
Vsup vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* input clock through a 50 ohm source with equal 40 ps edges, as in the loop bench
Vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p {0.5/fin-40p} {1/fin})
Rclk clk_src clk_in 50

* controls: clk_en at 2 ns, run ten input cycles later
* VC starts from .ic with preset low. locked stays low, so the window flags never freeze the
* pump, and the comparators are not strobed.
Vpreset ctl_preset 0 0
Ven ctl_en 0 pwl(0 0 2n 0 2.1n {vdd})
Vrun ctl_run 0 pwl(0 0 @TRUN@ 0 @TRUNEND@ {vdd})
Vband ctl_band 0 {bandlevel*vdd}
Vfreeze ctl_freeze 0 0
Vlocked ctl_locked 0 0
Vstrobe ctl_strobe 0 0
Vswap ctl_swap 0 0
Vrng0 ctl_rng0 0 {code > 0 ? vdd : 0}
Vrng1 ctl_rng1 0 {code > 1 ? vdd : 0}
Vrng2 ctl_rng2 0 {code > 2 ? vdd : 0}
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

.ic v(xdll.vc)=@VCSTART@
.options method=trap reltol=2e-3 klu
.save v(xdll.ref) v(xdll.fed) v(xdll.up) v(xdll.dn) v(xdll.vc) v(vdd)

* The script runs the transient through ngspice's pipe mode and lengthens it until the loop
* has settled.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
