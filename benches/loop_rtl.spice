* start-up sequence and range code from the control block's RTL through d_cosim
* The band and the range code reach the RTL as register overrides. sysdelay moves the system
* clock against the input, and with it the release phase.
.param sysdelay=0 sysfast=15

* system clock
* The first sysfast cycles run at 5 ns, so the register write, the band override and the first
* high comparator reading take 80 ns instead of about 220 ns in which the line stands still.
* The cycle that raises clk_en is the first at 50 MHz, so the line still fills for two 20 ns
* cycles before run. The 50 MHz part is a sine, because a pulse's corners are breakpoints where
* ngspice restarts at first order with a tenth of the step. At 480 MHz they walk through the input
* cycle and moved single comparisons by up to 16 ps at trtol 7.
Vsysfast sysfast 0 pulse(0 {vdd} {5n+sysdelay} 100p 100p 2.4n 5n {sysfast})
Vsys sysclk sysfast sin({vdd/2} {vdd/2} 50e6 {5n*sysfast+sysdelay} 0 -90)
Vrst rst_n 0 pwl(0 0 4n 0 4.1n {vdd})
Vbandsel band_select 0 {bandlevel*vdd}
Vrange1 range_select1 0 {code > 1 ? vdd : 0}
Vrange0 range_select0 0 {code == 1 || code == 3 ? vdd : 0}
aadc [sysclk rst_n presc_clk up_wide dn_wide slip harm band_select vc_high vc_low range_select1 range_select0]
+ [d_clk d_rst_n d_presc d_up d_dn d_slip d_harm d_band_select d_high d_low d_range1 d_range0] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
actrl [d_clk d_rst_n d_presc d_up d_dn d_slip d_harm d_band_select d_high d_low d_range1 d_range0]
+ [d_clk_en d_preset d_run d_band d_freeze d_locked d_rng2 d_rng1 d_rng0 d_strobe d_swap] control
.model control d_cosim simulation="ivlng" sim_args=["dll_ctrl_cosim.vvp"] delay=10p
adac [d_clk_en d_preset d_run d_band d_freeze d_locked d_rng2 d_rng1 d_rng0 d_strobe d_swap]
+ [ctl_en ctl_preset ctl_run ctl_band ctl_freeze ctl_locked ctl_rng2 ctl_rng1 ctl_rng0 ctl_strobe ctl_swap] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p
