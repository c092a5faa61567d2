cosim_check: start-up sequence of dll_ctrl through d_cosim, band 2T from the override

* system clock 50 MHz, prescaled clock of an 800 MHz input, 100 ps edges
Vclk clk 0 pulse(0 1.8 10n 100p 100p 9.9n 20n)
Vpresc presc_clk 0 pulse(0 1.8 2n 100p 100p 4.9n 10n)
Vrst rst_n 0 pwl(0 0 45n 0 45.1n 1.8)

* loop flags: dn_wide held through the start of acquisition, harm as in a true 2T lock
Vup up_wide 0 0
Vdn dn_wide 0 pwl(0 0 235n 0 235.1n 1.8 635n 1.8 635.1n 0)
Vslip slip 0 0
Vharm harm 0 1.8
Vband band_select 0 1.8

aadc [clk rst_n presc_clk up_wide dn_wide slip harm band_select]
+ [d_clk d_rst_n d_presc d_up d_dn d_slip d_harm d_band_select] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p

actrl [d_clk d_rst_n d_presc d_up d_dn d_slip d_harm d_band_select]
+ [d_clk_en d_preset d_run d_band d_freeze d_locked] control
.model control d_cosim simulation="ivlng" sim_args=["dll_ctrl_cosim.vvp"] delay=10p

adac [d_clk_en d_preset d_run d_band d_freeze d_locked] [clk_en preset run band freeze locked] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=50p t_fall=50p

Rclk_en clk_en 0 1meg
Rpreset preset 0 1meg
Rrun run 0 1meg
Rband band 0 1meg
Rfreeze freeze 0 1meg
Rlocked locked 0 1meg

.control
set num_threads=1
* the wrapper is compiled into the run folder, so the deck always runs the current RTL
shell iverilog -g2012 -o dll_ctrl_cosim.vvp $ROOT/rtl/dll_sync.sv $ROOT/rtl/dll_ctrl.sv $ROOT/rtl/dll_ctrl_cosim.sv
tran 1n 2.2u
meas tran reset_release when v(rst_n)=0.9 rise=1
meas tran band_rise when v(band)=0.9 rise=1
meas tran preset_fall when v(preset)=0.9 fall=1
meas tran run_rise when v(run)=0.9 rise=1
meas tran clk_en_rise when v(clk_en)=0.9 rise=1
meas tran dn_wide_fall when v(dn_wide)=0.9 fall=1
meas tran lock_rise when v(locked)=0.9 rise=1
meas tran freeze_max max v(freeze)
.endc
.end
