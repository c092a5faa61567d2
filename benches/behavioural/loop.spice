behavioural loop: ideal line, detector and pump, used to close the loop before the transistor blocks
* Bench-only deck. The line is a chain of five ramp stages whose delay is linear in VC, the
* detector is XSPICE logic and the pump two switched currents. Nothing here is product circuitry.

.param fin=480e6 bandlevel=0
.param dvdd_t=300p kdelay_t=200p dvdd_t2=440p kdelay_t2=300p
.param dvdd={bandlevel ? dvdd_t2 : dvdd_t} kdelay={bandlevel ? kdelay_t2 : kdelay_t}
.param icp={bandlevel ? 80u : 55u} cloop=1p cramp=100f

Vsup vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 2n 40p 40p {0.5/fin-40p} {1/fin})
Ven en 0 pwl(0 0 22n 0 22.1n {vdd})
Vrun run 0 pwl(0 0 18n 0 18.1n {vdd})
Vflags up_wide 0 0
Vflagd dn_wide 0 0

* gated input, reference tap c0
Bgate c0 0 V = v(clk) * v(en) / {vdd}

* line: cell delay = dvdd + kdelay * (vdd - vc), two ramp stages a cell, each full swing in half a cell delay
.func ramp_current(vin) {cramp * vdd / (dvdd + kdelay * (vdd - v(vc))) * tanh(30 * (vin / vdd - 0.5))}
.func clamp(vx) {-1e-2 * ((vx - vdd) * (vx > vdd) + vx * (vx < 0))}
.func regenerate(vx) {vdd / 2 * (1 + tanh(40 * (vx / vdd - 0.5)))}
Bx1a 0 x1a I = ramp_current(v(c0)) + clamp(v(x1a))
Cx1a x1a 0 {cramp}
Bm1 m1 0 V = regenerate(v(x1a))
Bx1b 0 x1b I = ramp_current(v(m1)) + clamp(v(x1b))
Cx1b x1b 0 {cramp}
Bc1 c1 0 V = regenerate(v(x1b))
Bx2a 0 x2a I = ramp_current(v(c1)) + clamp(v(x2a))
Cx2a x2a 0 {cramp}
Bm2 m2 0 V = regenerate(v(x2a))
Bx2b 0 x2b I = ramp_current(v(m2)) + clamp(v(x2b))
Cx2b x2b 0 {cramp}
Bc2 c2 0 V = regenerate(v(x2b))
Bx3a 0 x3a I = ramp_current(v(c2)) + clamp(v(x3a))
Cx3a x3a 0 {cramp}
Bm3 m3 0 V = regenerate(v(x3a))
Bx3b 0 x3b I = ramp_current(v(m3)) + clamp(v(x3b))
Cx3b x3b 0 {cramp}
Bc3 c3 0 V = regenerate(v(x3b))
Bx4a 0 x4a I = ramp_current(v(c3)) + clamp(v(x4a))
Cx4a x4a 0 {cramp}
Bm4 m4 0 V = regenerate(v(x4a))
Bx4b 0 x4b I = ramp_current(v(m4)) + clamp(v(x4b))
Cx4b x4b 0 {cramp}
Bc4 c4 0 V = regenerate(v(x4b))
Bx5a 0 x5a I = ramp_current(v(c4)) + clamp(v(x5a))
Cx5a x5a 0 {cramp}
Bm5 m5 0 V = regenerate(v(x5a))
Bx5b 0 x5b I = ramp_current(v(m5)) + clamp(v(x5b))
Cx5b x5b 0 {cramp}
Bc5 c5 0 V = regenerate(v(x5b))

* phases: T band cell k gives 2k and 2k+5, 2T band 4k and 4k+5
.func inv(x) {vdd - x}
Bph0 ph0 0 V = v(c0)
Bph5 ph5 0 V = inv(v(c0))
Bph1 ph1 0 V = bandlevel ? inv(v(c4)) : inv(v(c3))
Bph2 ph2 0 V = bandlevel ? v(c3) : v(c1)
Bph3 ph3 0 V = bandlevel ? inv(v(c2)) : inv(v(c4))
Bph4 ph4 0 V = bandlevel ? v(c1) : v(c2)
Bph6 ph6 0 V = bandlevel ? v(c4) : v(c3)
Bph7 ph7 0 V = bandlevel ? inv(v(c3)) : inv(v(c1))
Bph8 ph8 0 V = bandlevel ? v(c2) : v(c4)
Bph9 ph9 0 V = bandlevel ? inv(v(c1)) : inv(v(c2))

* band dividers, detector with first-edge mask, reset through 120 ps
.model tobit adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model tovolt dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model toggle d_tff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model resetgate d_and(rise_delay=120p fall_delay=10p)
.model orgate d_or(rise_delay=10p fall_delay=10p)
.model invgate d_inverter(rise_delay=10p fall_delay=10p)
.model selgate d_and(rise_delay=1p fall_delay=1p)
Vone one 0 {vdd}
Vband bandsrc 0 {bandlevel * vdd}
abits [c0 c5 run one bandsrc] [c0_d c5_d run_d one_d band_d] tobit
anrun run_d runb_d invgate
ahalfr one_d c0_d null runb_d c0h_d null toggle
ahalff one_d c5_d null runb_d c5h_d null toggle
* band mux: divided taps in the 2T band
anband band_d bandb_d invgate
ar1 [c0h_d band_d] r1_d selgate
ar2 [c0_d bandb_d] r2_d selgate
aref [r1_d r2_d] ref_d orgate
af1 [c5h_d band_d] f1_d selgate
af2 [c5_d bandb_d] f2_d selgate
afed [f1_d f2_d] fed_d orgate
amask one_d ref_d null runb_d mask_d null flop
aupff mask_d ref_d null rst_d up_d null flop
adnff mask_d fed_d null rst_d dn_d null flop
aboth [up_d dn_d] both_d resetgate
arst [both_d runb_d] rst_d orgate
aout [ref_d fed_d up_d dn_d] [ref fed up dn] tovolt

* pump and loop capacitor, VC preset to vdd
Bpump 0 vc I = {icp} * (v(up) - v(dn)) / {vdd}
Cloop vc 0 {cloop}
Bvcclamp 0 vc I = clamp(v(vc))
.ic v(vc)={vdd}

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 460n 0 10p uic
wrdata behavioural_t.txt ref fed up dn v(up_wide) v(dn_wide) vc v(vdd) i(vsup) ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
alterparam fin=800e6
alterparam bandlevel=1
reset
tran 10p 460n 0 10p uic
wrdata behavioural_t2.txt ref fed up dn v(up_wide) v(dn_wide) vc v(vdd) i(vsup) ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
.endc
.end
