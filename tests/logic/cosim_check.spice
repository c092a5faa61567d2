cosim_check: start-up order of dll_ctrl through d_cosim, band 2T and range code 1 from the overrides

* system clock 50 MHz, prescaled clock of an 800 MHz input, 100 ps edges
Vclk clk 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)
Vpresc presc_clk 0 pulse(0 1.8 2n 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 45n 0 45.1n 1.8)

* loop flags: dn_wide held through the start of acquisition, harm as in a true 2T lock
Vup up_wide 0 0
Vdn dn_wide 0 pwl(0 0 335n 0 335.1n 1.8 735n 1.8 735.1n 0)
Vslip slip 0 0
Vharm harm 0 1.8
Vband band_select 0 1.8

* VC reads near VDD only from 300 ns, so HOLD must outlast its 1-cycle minimum; range code 1
Vhigh vc_high 0 pwl(0 0 300n 0 300.1n 1.8)
Vlow vc_low 0 0
Vrange1 range_select1 0 0
Vrange0 range_select0 0 1.8

aadc [clk rst_n presc_clk up_wide dn_wide slip harm band_select vc_high vc_low range_select1 range_select0]
+ [d_clk d_rst_n d_presc d_up d_dn d_slip d_harm d_band_select d_high d_low d_range1 d_range0] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

actrl [d_clk d_rst_n d_presc d_up d_dn d_slip d_harm d_band_select d_high d_low d_range1 d_range0]
+ [d_clk_en d_preset d_run d_band d_freeze d_locked d_rng2 d_rng1 d_rng0 d_strobe d_swap] control
.model control d_cosim simulation="ivlng" sim_args=["dll_ctrl_cosim.vvp"] delay=10p

adac [d_clk_en d_preset d_run d_band d_freeze d_locked d_rng2 d_rng1 d_rng0 d_strobe d_swap]
+ [clk_en preset run band freeze locked rng2 rng1 rng0 vc_strobe swap] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=50p t_fall=50p

Rclk_en clk_en 0 1meg
Rpreset preset 0 1meg
Rrun run 0 1meg
Rband band 0 1meg
Rfreeze freeze 0 1meg
Rlocked locked 0 1meg
Rrng2 rng2 0 1meg
Rrng1 rng1 0 1meg
Rrng0 rng0 0 1meg
Rstrobe vc_strobe 0 1meg
Rswap swap 0 1meg

* strobe while the clock runs, which only a range search may raise
Bstrobe_run strobe_run 0 v = v(vc_strobe) * v(clk_en) / 1.8

.control
set num_threads=1
* the wrapper is compiled into the run folder, so the deck always runs the current RTL
shell iverilog -g2012 -o dll_ctrl_cosim.vvp $ROOT/rtl/dll_sync.sv $ROOT/rtl/dll_ctrl.sv $ROOT/rtl/dll_ctrl_cosim.sv
tran 1n 2.4u
meas tran reset_release when v(rst_n)=0.9 rise=1
meas tran band_rise when v(band)=0.9 rise=1
meas tran strobe_rise when v(vc_strobe)=0.9 rise=1
meas tran vc_high_rise when v(vc_high)=0.9 rise=1
meas tran preset_fall when v(preset)=0.9 fall=1
meas tran clk_en_rise when v(clk_en)=0.9 rise=1
meas tran run_rise when v(run)=0.9 rise=1
meas tran dn_wide_fall when v(dn_wide)=0.9 fall=1
meas tran lock_rise when v(locked)=0.9 rise=1
meas tran freeze_max max v(freeze)
meas tran rng1_fall when v(rng1)=0.9 fall=1
meas tran rng0_min min v(rng0) from=100n to=2.4u
meas tran rng2_max max v(rng2) from=100n to=2.4u
meas tran strobe_run_max max v(strobe_run)
meas tran swap_max max v(swap)
.endc
.end
