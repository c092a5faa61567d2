* closed-loop set-up shared by lock_t and loop
.include ../circuits/dll.spice

* supplies: the IP alone on vsup, bench drivers apart
* ripple is the peak amplitude of the 50 MHz supply ripple that starts at tripple.
.param ripple=0 tripple=1
Vsup vsup_dc 0 {vdd}
Vripple vdd vsup_dc dc 0 sin(0 {ripple} 50e6 {tripple})
Vdrv vdrv 0 {vdd}

* time-step limit for the ripple window
* A triangle with corners every 6.25 ps holds the step to 200 points an 800 MHz cycle from
* tripple on, while the acquisition before it runs at the deck's own maximum step.
Vtick tick 0 pulse(0 1 {tripple} 6.25p 6.25p 1f 12.5p)
Rtick tick 0 1k

* input clock through a 50 ohm source with equal 40 ps edges
* A kit buffer as the driver stretches the high time by about 17.5 ps at tt, which moves every
* odd phase by the same amount, so the clock comes from a plain source impedance.
Vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p {0.5/fin-40p} {1/fin})
Rclk clk_src clk_in 50

* control block through d_cosim
* The band and the range code reach the RTL as register overrides. The VC comparators are not on
* the line yet, so their inputs are held low.
Vsys sysclk 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Vrst rst_n 0 pwl(0 0 4n 0 4.1n {vdd})
Vbandsel band_select 0 {bandlevel*vdd}
Vhigh vc_high 0 0
Vlow vc_low 0 0
Vrange1 range_select1 0 {code > 1 ? vdd : 0}
Vrange0 range_select0 0 {code == 1 || code == 3 ? vdd : 0}
aadc [sysclk rst_n presc_clk up_wide dn_wide slip harm band_select vc_high vc_low range_select1 range_select0]
+ [d_clk d_rst_n d_presc d_up d_dn d_slip d_harm d_band_select d_high d_low d_range1 d_range0] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
actrl [d_clk d_rst_n d_presc d_up d_dn d_slip d_harm d_band_select d_high d_low d_range1 d_range0]
+ [d_clk_en d_preset d_run d_band d_freeze d_locked d_rng2 d_rng1 d_rng0 d_strobe] control
.model control d_cosim simulation="ivlng" sim_args=["dll_ctrl_cosim.vvp"] delay=10p
adac [d_clk_en d_preset d_run d_band d_freeze d_locked d_rng2 d_rng1 d_rng0 d_strobe]
+ [rtl_en rtl_preset rtl_run rtl_band rtl_freeze locked rtl_rng2 rtl_rng1 rtl_rng0 vc_strobe] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
Clocked locked 0 2f
Cstrobe vc_strobe 0 2f

* control levels into the IP through kit buffers
xpresetdrv rtl_preset 0 0 vdrv vdrv preset sky130_fd_sc_hd__buf_2
xrundrv rtl_run 0 0 vdrv vdrv run sky130_fd_sc_hd__buf_2
xendrv rtl_en 0 0 vdrv vdrv clk_en sky130_fd_sc_hd__buf_2
xbanddrv rtl_band 0 0 vdrv vdrv band sky130_fd_sc_hd__buf_2

* range code from the bench's own sources, the RTL's range outputs only loaded
* With the RTL's outputs on these buffers the 800 MHz loop bench at tt did not finish in 60
* minutes, against 21 minutes with these sources (separate runs, schematic), and the cause is not
* found yet. The RTL reaches the same code through the override.
Vrng0 rng0_src 0 {code > 0 ? vdd : 0}
Vrng1 rng1_src 0 {code > 1 ? vdd : 0}
Vrng2 rng2_src 0 {code > 2 ? vdd : 0}
xrng0drv rng0_src 0 0 vdrv vdrv rng0 sky130_fd_sc_hd__buf_2
xrng1drv rng1_src 0 0 vdrv vdrv rng1 sky130_fd_sc_hd__buf_2
xrng2drv rng2_src 0 0 vdrv vdrv rng2 sky130_fd_sc_hd__buf_2
Rr0 rtl_rng0 0 1meg
Rr1 rtl_rng1 0 1meg
Rr2 rtl_rng2 0 1meg
xfreezedrv rtl_freeze 0 0 vdrv vdrv freeze sky130_fd_sc_hd__buf_2

xdll clk_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 presc_clk up_wide dn_wide slip harm clk_en preset run band rng0 rng1 rng2 freeze vdd 0 dll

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

.ic v(xdll.vc)={vdd}

.options method=trap reltol=2e-3 klu
.save v(xdll.ref) v(xdll.fed) v(xdll.up) v(xdll.dn) v(up_wide) v(dn_wide) v(xdll.vc) v(vdd) i(vsup)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(slip) v(clk_in) v(harm)
