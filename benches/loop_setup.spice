* closed-loop set-up shared by lock_t and loop
.include ../circuits/dll.spice

* supplies: the IP alone on vsup, bench drivers apart
* ripple is the supply ripple's peak amplitude at 50 MHz, zero in acquisition.
.param ripple=0 presetlevel=1 vcstart={vdd}
Vsup vdd 0 dc {vdd} sin({vdd} {ripple} 50e6)
Vdrv vdrv 0 {vdd}

* input clock through a 50 ohm source with equal 40 ps edges
* A kit buffer as the driver stretches the high time by about 17.5 ps at tt, which moves every
* odd phase by the same amount, so the clock comes from a plain source impedance.
Vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p {0.5/fin-40p} {1/fin})
Rclk clk_src clk_in 50

* control sequence: VC preset until 9 ns (acquisition only), run at 10 ns, clk_en at 11 ns
* The clock runs from 0.5 ns with clk_en low, so the retiming flip-flops, which power up in
* either state, have flushed any pulse and the line is empty before the dividers leave reset.
Vpreset preset_src 0 pwl(0 {presetlevel*vdd} 9n {presetlevel*vdd} 9.1n 0)
Vrun run_src 0 pwl(0 0 10n 0 10.1n {vdd})
Ven en_src 0 pwl(0 0 11n 0 11.1n {vdd})
Vband band_src 0 {bandlevel*vdd}
Vfreeze freeze_src 0 0
xpresetdrv preset_src 0 0 vdrv vdrv preset sky130_fd_sc_hd__buf_2
xrundrv run_src 0 0 vdrv vdrv run sky130_fd_sc_hd__buf_2
xendrv en_src 0 0 vdrv vdrv clk_en sky130_fd_sc_hd__buf_2
xbanddrv band_src 0 0 vdrv vdrv band sky130_fd_sc_hd__buf_2
xfreezedrv freeze_src 0 0 vdrv vdrv freeze sky130_fd_sc_hd__buf_2

xdll clk_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 presc_clk up_wide dn_wide slip harm clk_en preset run band freeze vdd 0 dll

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

.ic v(xdll.vc)={vcstart}

.options method=trap reltol=2e-3 klu
.save v(xdll.ref) v(xdll.fed) v(xdll.up) v(xdll.dn) v(up_wide) v(dn_wide) v(xdll.vc) v(vdd) i(vsup)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(slip) v(clk_in) v(harm)
