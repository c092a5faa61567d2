chain sweep: regenerative cell sizes against swing, delay and the fully-on floor, ideal bias
.include ../../circuits/pmux.spice
.include ../../circuits/d2s.spice
.include ../../circuits/clkin.spice

.param stage1_n=0.84 stage1_p=2.52 stage2_n=0.63 stage2_p=1.26
.param starve_pw=4 starve_pl=0.35 starve_nw=2 starve_nl=0.25 stage2_scale=5 aux_scale=1
.param keep1_n=0.63 keep1_p=0.63 keep1_l=0.15 keep2_n=0.42 keep2_p=0.42 keep2_l=0.15
.param keep_scale=0.8 keep2_scale=keep_scale keep_pl=starve_pl keep_nl=starve_nl
.param keep1_pscale=keep_scale keep1_nscale=keep_scale
.param iref=20u auxv=0 fin=800e6 fullon=0 keepband=0
.param aux2t=0 ideal=0 ideal_edge=50p keep_on=0 nratio=1

* which runs, and the first current of each
.param run800=1 run546=1 run630=1 run574=1 ilow800=22 ilow546=13.2 ilow574=20 istep=1.12 points=7 dump=0
.csparam run800={run800}
.csparam run546={run546}
.csparam run630={run630}
.csparam run574={run574}
.csparam ilow574={ilow574}
.csparam ilow800={ilow800}
.csparam ilow546={ilow546}
.csparam istep={istep}
.csparam points={points}
.csparam dump={dump}
.param runmm=0 imm=27 samples=16 spread1=1 spread2=1
.csparam runmm={runmm}
.csparam imm={imm}
.csparam samples={samples}
.csparam sigma1n={spread1*3.356e-3/sqrt(keep1_n*keep1_l)}
.csparam sigma1p={spread1*5.856e-3/sqrt(keep1_p*keep1_l)}
.csparam sigma2n={spread2*3.356e-3/sqrt(keep2_n*keep2_l)}
.csparam sigma2p={spread2*5.856e-3/sqrt(keep2_p*keep2_l)}

* candidate cell
.subckt chaincell inp inn outp outn vbp vbn vbpk vbnk aux vdd vss shift1a=0 shift1b=0 shift1c=0 shift1d=0 shift2a=0 shift2b=0 shift2c=0 shift2d=0

XMX1 auxb aux vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX2 auxb aux vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1 starving pair and auxiliary leg
XMS1P rail1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L={starve_pl} W={starve_pw} nf=1 ad={0.29*starve_pw} as={0.29*starve_pw} pd={2*starve_pw+0.58} ps={2*starve_pw+0.58}
XMS1N rail1n vbn vss vss sky130_fd_pr__nfet_01v8 L={starve_nl} W={starve_nw} nf=1 ad={0.29*starve_nw} as={0.29*starve_nw} pd={2*starve_nw+0.58} ps={2*starve_nw+0.58}
XMA1P rail1p vbp aux1p vdd sky130_fd_pr__pfet_01v8_lvt L={starve_pl} W={aux_scale*starve_pw} nf=1 ad={0.29*aux_scale*starve_pw} as={0.29*aux_scale*starve_pw} pd={2*aux_scale*starve_pw+0.58} ps={2*aux_scale*starve_pw+0.58}
XMW1P aux1p auxb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={starve_pw} nf=1 ad={0.29*starve_pw} as={0.29*starve_pw} pd={2*starve_pw+0.58} ps={2*starve_pw+0.58}
XMA1N rail1n vbn aux1n vss sky130_fd_pr__nfet_01v8 L={starve_nl} W={aux_scale*starve_nw} nf=1 ad={0.29*aux_scale*starve_nw} as={0.29*aux_scale*starve_nw} pd={2*aux_scale*starve_nw+0.58} ps={2*aux_scale*starve_nw+0.58}
XMW1N aux1n aux vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={starve_nw} nf=1 ad={0.29*starve_nw} as={0.29*starve_nw} pd={2*starve_nw+0.58} ps={2*starve_nw+0.58}

* stage 1 inverters
XMI1A midn inp rail1n vss sky130_fd_pr__nfet_01v8 L=0.15 W={stage1_n} nf=1 ad={0.29*stage1_n} as={0.29*stage1_n} pd={2*stage1_n+0.58} ps={2*stage1_n+0.58}
XMI1B midn inp rail1p vdd sky130_fd_pr__pfet_01v8 L=0.15 W={stage1_p} nf=1 ad={0.29*stage1_p} as={0.29*stage1_p} pd={2*stage1_p+0.58} ps={2*stage1_p+0.58}
XMI1C midp inn rail1n vss sky130_fd_pr__nfet_01v8 L=0.15 W={stage1_n} nf=1 ad={0.29*stage1_n} as={0.29*stage1_n} pd={2*stage1_n+0.58} ps={2*stage1_n+0.58}
XMI1D midp inn rail1p vdd sky130_fd_pr__pfet_01v8 L=0.15 W={stage1_p} nf=1 ad={0.29*stage1_p} as={0.29*stage1_p} pd={2*stage1_p+0.58} ps={2*stage1_p+0.58}

* stage 1 keepers and their starving pair
XMK1P keep1p vbpk vdd vdd sky130_fd_pr__pfet_01v8_lvt L={keep_pl} W={keep1_pscale*starve_pw} nf=1 ad={0.29*keep1_pscale*starve_pw} as={0.29*keep1_pscale*starve_pw} pd={2*keep1_pscale*starve_pw+0.58} ps={2*keep1_pscale*starve_pw+0.58}
XMK1N keep1n vbnk vss vss sky130_fd_pr__nfet_01v8 L={keep_nl} W={keep1_nscale*starve_nw} nf=1 ad={0.29*keep1_nscale*starve_nw} as={0.29*keep1_nscale*starve_nw} pd={2*keep1_nscale*starve_nw+0.58} ps={2*keep1_nscale*starve_nw+0.58}
XMK1A midn gate1a keep1n vss sky130_fd_pr__nfet_01v8 L={keep1_l} W={keep1_n} nf=1 ad={0.29*keep1_n} as={0.29*keep1_n} pd={2*keep1_n+0.58} ps={2*keep1_n+0.58}
XMK1B midn gate1b keep1p vdd sky130_fd_pr__pfet_01v8 L={keep1_l} W={keep1_p} nf=1 ad={0.29*keep1_p} as={0.29*keep1_p} pd={2*keep1_p+0.58} ps={2*keep1_p+0.58}
XMK1C midp gate1c keep1n vss sky130_fd_pr__nfet_01v8 L={keep1_l} W={keep1_n} nf=1 ad={0.29*keep1_n} as={0.29*keep1_n} pd={2*keep1_n+0.58} ps={2*keep1_n+0.58}
XMK1D midp gate1d keep1p vdd sky130_fd_pr__pfet_01v8 L={keep1_l} W={keep1_p} nf=1 ad={0.29*keep1_p} as={0.29*keep1_p} pd={2*keep1_p+0.58} ps={2*keep1_p+0.58}

* stage 2 starving pair and auxiliary leg
XMS2P rail2p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L={starve_pl} W={stage2_scale*starve_pw} nf=1 ad={0.29*stage2_scale*starve_pw} as={0.29*stage2_scale*starve_pw} pd={2*stage2_scale*starve_pw+0.58} ps={2*stage2_scale*starve_pw+0.58}
XMS2N rail2n vbn vss vss sky130_fd_pr__nfet_01v8 L={starve_nl} W={stage2_scale*starve_nw} nf=1 ad={0.29*stage2_scale*starve_nw} as={0.29*stage2_scale*starve_nw} pd={2*stage2_scale*starve_nw+0.58} ps={2*stage2_scale*starve_nw+0.58}
XMA2P rail2p vbp aux2p vdd sky130_fd_pr__pfet_01v8_lvt L={starve_pl} W={aux_scale*stage2_scale*starve_pw} nf=1 ad={0.29*aux_scale*stage2_scale*starve_pw} as={0.29*aux_scale*stage2_scale*starve_pw} pd={2*aux_scale*stage2_scale*starve_pw+0.58} ps={2*aux_scale*stage2_scale*starve_pw+0.58}
XMW2P aux2p auxb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W={stage2_scale*starve_pw} nf=1 ad={0.29*stage2_scale*starve_pw} as={0.29*stage2_scale*starve_pw} pd={2*stage2_scale*starve_pw+0.58} ps={2*stage2_scale*starve_pw+0.58}
XMA2N rail2n vbn aux2n vss sky130_fd_pr__nfet_01v8 L={starve_nl} W={aux_scale*stage2_scale*starve_nw} nf=1 ad={0.29*aux_scale*stage2_scale*starve_nw} as={0.29*aux_scale*stage2_scale*starve_nw} pd={2*aux_scale*stage2_scale*starve_nw+0.58} ps={2*aux_scale*stage2_scale*starve_nw+0.58}
XMW2N aux2n aux vss vss sky130_fd_pr__nfet_01v8 L=0.15 W={stage2_scale*starve_nw} nf=1 ad={0.29*stage2_scale*starve_nw} as={0.29*stage2_scale*starve_nw} pd={2*stage2_scale*starve_nw+0.58} ps={2*stage2_scale*starve_nw+0.58}

* stage 2 inverters
XMI2A outp midn rail2n vss sky130_fd_pr__nfet_01v8 L=0.15 W={stage2_n} nf=1 ad={0.29*stage2_n} as={0.29*stage2_n} pd={2*stage2_n+0.58} ps={2*stage2_n+0.58}
XMI2B outp midn rail2p vdd sky130_fd_pr__pfet_01v8 L=0.15 W={stage2_p} nf=1 ad={0.29*stage2_p} as={0.29*stage2_p} pd={2*stage2_p+0.58} ps={2*stage2_p+0.58}
XMI2C outn midp rail2n vss sky130_fd_pr__nfet_01v8 L=0.15 W={stage2_n} nf=1 ad={0.29*stage2_n} as={0.29*stage2_n} pd={2*stage2_n+0.58} ps={2*stage2_n+0.58}
XMI2D outn midp rail2p vdd sky130_fd_pr__pfet_01v8 L=0.15 W={stage2_p} nf=1 ad={0.29*stage2_p} as={0.29*stage2_p} pd={2*stage2_p+0.58} ps={2*stage2_p+0.58}

* stage 2 keepers and their starving pair
XMK2P keep2p vbpk vdd vdd sky130_fd_pr__pfet_01v8_lvt L={keep_pl} W={keep2_scale*stage2_scale*starve_pw} nf=1 ad={0.29*keep2_scale*stage2_scale*starve_pw} as={0.29*keep2_scale*stage2_scale*starve_pw} pd={2*keep2_scale*stage2_scale*starve_pw+0.58} ps={2*keep2_scale*stage2_scale*starve_pw+0.58}
XMK2N keep2n vbnk vss vss sky130_fd_pr__nfet_01v8 L={keep_nl} W={keep2_scale*stage2_scale*starve_nw} nf=1 ad={0.29*keep2_scale*stage2_scale*starve_nw} as={0.29*keep2_scale*stage2_scale*starve_nw} pd={2*keep2_scale*stage2_scale*starve_nw+0.58} ps={2*keep2_scale*stage2_scale*starve_nw+0.58}
XMK2A outp gate2a keep2n vss sky130_fd_pr__nfet_01v8 L={keep2_l} W={keep2_n} nf=1 ad={0.29*keep2_n} as={0.29*keep2_n} pd={2*keep2_n+0.58} ps={2*keep2_n+0.58}
XMK2B outp gate2b keep2p vdd sky130_fd_pr__pfet_01v8 L={keep2_l} W={keep2_p} nf=1 ad={0.29*keep2_p} as={0.29*keep2_p} pd={2*keep2_p+0.58} ps={2*keep2_p+0.58}
XMK2C outn gate2c keep2n vss sky130_fd_pr__nfet_01v8 L={keep2_l} W={keep2_n} nf=1 ad={0.29*keep2_n} as={0.29*keep2_n} pd={2*keep2_n+0.58} ps={2*keep2_n+0.58}
XMK2D outn gate2d keep2p vdd sky130_fd_pr__pfet_01v8 L={keep2_l} W={keep2_p} nf=1 ad={0.29*keep2_p} as={0.29*keep2_p} pd={2*keep2_p+0.58} ps={2*keep2_p+0.58}

* keeper threshold offsets, zero unless the mismatch run draws them
Vshift1a gate1a midp {shift1a}
Vshift1b gate1b midp {shift1b}
Vshift1c gate1c midn {shift1c}
Vshift1d gate1d midn {shift1d}
Vshift2a gate2a outn {shift2a}
Vshift2b gate2b outn {shift2b}
Vshift2c gate2c outp {shift2c}
Vshift2d gate2d outp {shift2d}

Cwmidn midn vss 1f
Cwmidp midp vss 1f
Cwoutp outp vss 1.5f
Cwoutn outn vss 1.5f
.ends chaincell

Vdd vdd 0 {vdd}

* ideal bias, diodes equal to the stage 1 starving pair
* The buffers stand in for the bias generator, and fullon puts both starving gates at the rails.
Irefp vbpd 0 {iref}
XDP vbpd vbpd vdd vdd sky130_fd_pr__pfet_01v8_lvt L={starve_pl} W={starve_pw} nf=1 ad={0.29*starve_pw} as={0.29*starve_pw} pd={2*starve_pw+0.58} ps={2*starve_pw+0.58}
* nratio sets the n current against the p, as the real generator's split does at ss and ff
Irefn vdd vbnd {iref*nratio}
XDN vbnd vbnd 0 0 sky130_fd_pr__nfet_01v8 L={starve_nl} W={starve_nw} nf=1 ad={0.29*starve_nw} as={0.29*starve_nw} pd={2*starve_nw+0.58} ps={2*starve_nw+0.58}
Bvbp vbp 0 V = {fullon} > 0.5 ? 0 : v(vbpd)
Bvbn vbn 0 V = {fullon} > 0.5 ? v(vdd) : v(vbnd)

* keeper legs, switched off in the T band when keepband is set
* keep_on holds the keeper legs off until the line runs, to see whether a start from rest is what
* latches a line with strong keepers.
Vkon kon 0 pwl(0 {keep_on > 0 ? 1 : 0} {keep_on + 1p} {keep_on > 0 ? 1 : 0} {keep_on + 0.2n} 0)
Bvbpk vbpk 0 V = {keepband*auxv} > 0.9 ? v(vdd) : v(vbp) + (v(vdd) - v(vbp)) * v(kon)
Bvbnk vbnk 0 V = {keepband*auxv} > 0.9 ? 0 : v(vbn) * (1 - v(kon))

* band level
* aux2t turns the auxiliary legs on in the 2T runs too, as a check on how a reported cell was biased.
Vaux aux 0 {max(auxv, aux2t)}

* input through the real clkin, as in the line
* A buffer pair as the drive put about 70 ps of duty error on the front dummy, which the cells
* then grew, so the cliff it showed belonged to the drive.
Vck cksrc 0 pulse(0 {vdd} 0.2n 40p 40p {0.5/fin-40p} {1/fin})
Rck cksrc clk_in 50
Ven clk_en 0 {vdd}
Xclkin clk_in clk_en ckbc ckbnc vdd 0 clkin

* ideal differential drive in place of clkin, when ideal is set
Vdrp drp 0 pulse(0 {vdd} 0.2n {ideal_edge} {ideal_edge} {0.5/fin-ideal_edge} {1/fin})
Vdrn drn 0 pulse({vdd} 0 0.2n {ideal_edge} {ideal_edge} {0.5/fin-ideal_edge} {1/fin})
Rckc ckbc ckb {ideal > 0.5 ? 1g : 1m}
Rckcn ckbnc ckbn {ideal > 0.5 ? 1g : 1m}
Rckd drp ckb {ideal > 0.5 ? 1m : 1g}
Rckdn drn ckbn {ideal > 0.5 ? 1m : 1g}

* keeper offsets of every cell
.param sf_1a=0 sf_1b=0 sf_1c=0 sf_1d=0 s0_1a=0 s0_1b=0 s0_1c=0 s0_1d=0 s1_1a=0 s1_1b=0 s1_1c=0 s1_1d=0 s2_1a=0 s2_1b=0 s2_1c=0 s2_1d=0 s3_1a=0 s3_1b=0 s3_1c=0 s3_1d=0 s4_1a=0 s4_1b=0 s4_1c=0 s4_1d=0 s5_1a=0 s5_1b=0 s5_1c=0 s5_1d=0 s6_1a=0 s6_1b=0 s6_1c=0 s6_1d=0
.param sf_2a=0 sf_2b=0 sf_2c=0 sf_2d=0 s0_2a=0 s0_2b=0 s0_2c=0 s0_2d=0 s1_2a=0 s1_2b=0 s1_2c=0 s1_2d=0 s2_2a=0 s2_2b=0 s2_2c=0 s2_2d=0 s3_2a=0 s3_2b=0 s3_2c=0 s3_2d=0 s4_2a=0 s4_2b=0 s4_2c=0 s4_2d=0 s5_2a=0 s5_2b=0 s5_2c=0 s5_2d=0 s6_2a=0 s6_2b=0 s6_2c=0 s6_2d=0

* front dummies, cells 1 to 5, end dummy
Xcf ckb ckbn fp fn vbp vbn vbpk vbnk aux vdd 0 chaincell shift1a={sf_1a} shift1b={sf_1b} shift1c={sf_1c} shift1d={sf_1d} shift2a={sf_2a} shift2b={sf_2b} shift2c={sf_2c} shift2d={sf_2d}
Xc0 fp fn c0p c0n vbp vbn vbpk vbnk aux vdd 0 chaincell shift1a={s0_1a} shift1b={s0_1b} shift1c={s0_1c} shift1d={s0_1d} shift2a={s0_2a} shift2b={s0_2b} shift2c={s0_2c} shift2d={s0_2d}
Xc1 c0p c0n c1p c1n vbp vbn vbpk vbnk aux vdd 0 chaincell shift1a={s1_1a} shift1b={s1_1b} shift1c={s1_1c} shift1d={s1_1d} shift2a={s1_2a} shift2b={s1_2b} shift2c={s1_2c} shift2d={s1_2d}
Xc2 c1p c1n c2p c2n vbp vbn vbpk vbnk aux vdd 0 chaincell shift1a={s2_1a} shift1b={s2_1b} shift1c={s2_1c} shift1d={s2_1d} shift2a={s2_2a} shift2b={s2_2b} shift2c={s2_2c} shift2d={s2_2d}
Xc3 c2p c2n c3p c3n vbp vbn vbpk vbnk aux vdd 0 chaincell shift1a={s3_1a} shift1b={s3_1b} shift1c={s3_1c} shift1d={s3_1d} shift2a={s3_2a} shift2b={s3_2b} shift2c={s3_2c} shift2d={s3_2d}
Xc4 c3p c3n c4p c4n vbp vbn vbpk vbnk aux vdd 0 chaincell shift1a={s4_1a} shift1b={s4_1b} shift1c={s4_1c} shift1d={s4_1d} shift2a={s4_2a} shift2b={s4_2b} shift2c={s4_2c} shift2d={s4_2d}
Xc5 c4p c4n c5p c5n vbp vbn vbpk vbnk aux vdd 0 chaincell shift1a={s5_1a} shift1b={s5_1b} shift1c={s5_1c} shift1d={s5_1d} shift2a={s5_2a} shift2b={s5_2b} shift2c={s5_2c} shift2d={s5_2d}
Xc6 c5p c5n endp endn vbp vbn vbpk vbnk aux vdd 0 chaincell shift1a={s6_1a} shift1b={s6_1b} shift1c={s6_1c} shift1d={s6_1d} shift2a={s6_2a} shift2b={s6_2b} shift2c={s6_2c} shift2d={s6_2d}

* tap loads, two mux inputs, a tap buffer and wire each
Xm0 c0p c0n c0p c0n 0 vdd m0p m0n vdd 0 pmux
Xm1 c1p c1n c1p c1n 0 vdd m1p m1n vdd 0 pmux
Xm2 c2p c2n c2p c2n 0 vdd m2p m2n vdd 0 pmux
Xm3 c3p c3n c3p c3n 0 vdd m3p m3n vdd 0 pmux
Xm4 c4p c4n c4p c4n 0 vdd m4p m4n vdd 0 pmux
Xm5 c5p c5n c5p c5n 0 vdd m5p m5n vdd 0 pmux
Xb0 c0p c0n b0 vdd 0 d2s
Xb1 c1p c1n b1 vdd 0 d2s
Xb2 c2p c2n b2 vdd 0 d2s
Xb3 c3p c3n b3 vdd 0 d2s
Xb4 c4p c4n b4 vdd 0 d2s
Xb5 c5p c5n b5 vdd 0 d2s
Cw0p c0p 0 2f
Cw0n c0n 0 2f
Cw1p c1p 0 2f
Cw1n c1n 0 2f
Cw2p c2p 0 2f
Cw2n c2n 0 2f
Cw3p c3p 0 2f
Cw3n c3n 0 2f
Cw4p c4p 0 2f
Cw4n c4n 0 2f
Cw5p c5p 0 2f
Cw5n c5n 0 2f

.options method=trap
.control
set num_threads=1

* runs picked by the run parameters
set plan = ( )
if run800 > 0.5
  set plan = ( $plan 800 )
end
if run546 > 0.5
  set plan = ( $plan 546 )
end
if run630 > 0.5
  set plan = ( $plan 630 )
end
if run574 > 0.5
  set plan = ( $plan 574 )
end

* keeper-only mismatch at 800 MHz
* Each sample draws a threshold offset for every keeper of every cell from the kit's matching
* constant over the square root of its gate area, applied as a gate offset. Sample 0 is nominal.
* Every draw is taken before the first reset, because a reset restarts the generator from the
* header's seed and would give each sample the same offsets.
if runmm > 0.5
  alterparam fin = 800e6
  alterparam auxv = 0
  alterparam fullon = 0
  set irnow = "$&imm"
  alterparam iref = {$irnow}e-6
  let draws = sgauss(vector(64 * samples + 64))
  let index = 0
  let sample = 0
  while sample <= samples
    foreach cellname f 0 1 2 3 4 5 6
      foreach key 1a 1c
        let off = draws[index] * sigma1n * (sample gt 0)
        let index = index + 1
        set offnow = "$&off"
        alterparam s{$cellname}_{$key} = $offnow
      end
      foreach key 1b 1d
        let off = draws[index] * sigma1p * (sample gt 0)
        let index = index + 1
        set offnow = "$&off"
        alterparam s{$cellname}_{$key} = $offnow
      end
      foreach key 2a 2c
        let off = draws[index] * sigma2n * (sample gt 0)
        let index = index + 1
        set offnow = "$&off"
        alterparam s{$cellname}_{$key} = $offnow
      end
      foreach key 2b 2d
        let off = draws[index] * sigma2p * (sample gt 0)
        let index = index + 1
        set offnow = "$&off"
        alterparam s{$cellname}_{$key} = $offnow
      end
    end
    reset
    tran 10p 16n 0 10p
    let x0 = v(c0p) - v(c0n)
    let x1 = v(c1p) - v(c1n)
    let x2 = v(c2p) - v(c2n)
    let x3 = v(c3p) - v(c3n)
    let x4 = v(c4p) - v(c4n)
    let x5 = v(c5p) - v(c5n)
    foreach edge rise fall
      let e0 = -1
      let e1 = -1
      let e2 = -1
      let e3 = -1
      let e4 = -1
      let e5 = -1
      meas tran e0 when x0=0 $edge=1 from=12n
      meas tran e1 when x1=0 $edge=1 from=$&e0
      meas tran e2 when x2=0 $edge=1 from=$&e1
      meas tran e3 when x3=0 $edge=1 from=$&e2
      meas tran e4 when x4=0 $edge=1 from=$&e3
      meas tran e5 when x5=0 $edge=1 from=$&e4
      let d1 = (e1 - e0) * 1e12
      let d2 = (e2 - e1) * 1e12
      let d3 = (e3 - e2) * 1e12
      let d4 = (e4 - e3) * 1e12
      let d5 = (e5 - e4) * 1e12
      echo mismatch sample $&sample $edge: $&d1 $&d2 $&d3 $&d4 $&d5 ps
    end
    destroy all
    let sample = sample + 1
  end
end

* Each run steps the current up geometrically from its first value, so one deck covers a
* new sizing without edits.
foreach run $plan
  if $run = 800
    set freq = 800e6
    alterparam auxv = 0
    alterparam fullon = 0
    let ir = ilow800
    set points = ( 1 2 3 4 5 6 7 )
    if points < 6.5
      set points = ( 1 )
    end
  end
  if $run = 546
    set freq = 546e6
    alterparam auxv = 0
    alterparam fullon = 0
    let ir = ilow546
    set points = ( 1 2 3 4 5 6 7 )
    if points < 6.5
      set points = ( 1 )
    end
  end
  if $run = 574
    set freq = 574e6
    alterparam auxv = 1.8
    alterparam fullon = 0
    let ir = ilow574
    set points = ( 1 2 3 4 5 6 7 )
    if points < 6.5
      set points = ( 1 )
    end
  end
  if $run = 630
    set freq = 630e6
    alterparam auxv = 1.8
    alterparam fullon = 1
    let ir = 1
    set points = ( 1 )
  end
  alterparam fin = $freq
  foreach point $points
    set irnow = "$&ir"
    alterparam iref = {$irnow}e-6
    reset
    tran 10p 16n 0 10p
    let twin = 16n - 3 / $freq
    let x0 = v(c0p) - v(c0n)
    let x1 = v(c1p) - v(c1n)
    let x2 = v(c2p) - v(c2n)
    let x3 = v(c3p) - v(c3n)
    let x4 = v(c4p) - v(c4n)
    let x5 = v(c5p) - v(c5n)
    let dsum = 0
    let edges = 0
    foreach edge rise fall
      let e0 = -1
      let e1 = -1
      let e2 = -1
      let e3 = -1
      let e4 = -1
      let e5 = -1
      meas tran e0 when x0=0 $edge=1 from=9.5n
      meas tran e1 when x1=0 $edge=1 from=$&e0
      meas tran e2 when x2=0 $edge=1 from=$&e1
      meas tran e3 when x3=0 $edge=1 from=$&e2
      meas tran e4 when x4=0 $edge=1 from=$&e3
      meas tran e5 when x5=0 $edge=1 from=$&e4
      if e0 > 0 & e1 > e0 & e2 > e1 & e3 > e2 & e4 > e3 & e5 > e4
        let dsum = dsum + (e5 - e0) / 5
        let edges = edges + 1
      end
    end

    * worst swing of the mid and output nodes, cells 1 to 5
    let midworst = 100
    let outworst = 100
    foreach node xc1.midn xc1.midp xc2.midn xc2.midp xc3.midn xc3.midp xc4.midn xc4.midp xc5.midn xc5.midp
      let hi = -1
      let lo = -1
      meas tran hi max v($node) from=$&twin
      meas tran lo min v($node) from=$&twin
      let pct = (hi - lo) / v(vdd)[0] * 100
      if pct < midworst
        let midworst = pct
      end
    end
    foreach node c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n
      let hi = -1
      let lo = -1
      meas tran hi max v($node) from=$&twin
      meas tran lo min v($node) from=$&twin
      let pct = (hi - lo) / v(vdd)[0] * 100
      if pct < outworst
        let outworst = pct
      end
    end
    * swing of each cell, mid and output nodes together, to see where along the line it is lost
    set cellswing = ""
    foreach index 1 2 3 4 5
      let worst = 100
      set cellname = xc$index
      set tapname = c$index
      set midn = "{$cellname}.midn"
      set midp = "{$cellname}.midp"
      set outp = "{$tapname}p"
      set outn = "{$tapname}n"
      foreach node $midn $midp $outp $outn
        let hi = -1
        let lo = -1
        meas tran hi max v($node) from=$&twin
        meas tran lo min v($node) from=$&twin
        let pct = (hi - lo) / v(vdd)[0] * 100
        if pct < worst
          let worst = pct
        end
      end
      let rounded = floor(worst * 10 + 0.5) / 10
      set cellswing = "$cellswing $&rounded"
    end
    let cell = -1
    if edges = 2
      let cell = dsum / 2 * 1e12
    end
    let supply = -mean(i(vdd)) * 1e6
    if dump > 0.5
      set wr_singlescale
      set wr_vecnames
      wrdata chain_f{$run}_i{$irnow}.txt ckb ckbn fp fn c0p c0n c1p c1n c2p c2n xc3.midn xc3.midp c3p c3n xc3.rail1n xc3.rail1p xc3.keep1n xc3.keep1p xc3.rail2n xc3.rail2p xc3.keep2n xc3.keep2p
    end
    echo f$run i $irnow uA: cell $&cell ps, mid swing $&midworst %, out swing $&outworst %, supply $&supply uA
    echo f$run i $irnow uA: swing of cells 1 to 5:$cellswing %
    destroy all
    let ir = ir * istep
  end
end
.endc
.end
