model noise: bias generator, one cell stage of each kind and the pump at the lock point
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/circuits/vcdl.spice

.param vcv=@VCLOCK@ bandv=@BAND@ auxv=@AUX@ code=@CODE@
Vdd vdd 0 {vdd}
Vband band 0 {bandv}

* bias generator on VC, inside the line so that vbp and vbn carry every cell gate
Vvc vc 0 dc {vcv} ac 1
Xiref ibias_cp ibias vdd 0 iref
Rlcp ibias_cp vdd 20k
* range code, thermometer coded
Vrng0 rng0 0 {code > 0 ? vdd : 0}
Vrng1 rng1 0 {code > 1 ? vdd : 0}
Vrng2 rng2 0 {code > 2 ? vdd : 0}
Xline vdd 0 vc ibias band rng0 rng1 rng2 c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n tap0 tap5 harm vdd 0 vcdl

* Each stage is held mid-swing through a noiseless resistor, on its own copy of the bias, so
* that only the stage's devices show up at the sense node.
Vbp cvbp 0 dc 1.0
Vbn cvbn 0 dc 0.5
Vmid mid 0 dc {vdd/2} ac 1
Xs1 vdd 0 s1p s1n cvbp cvbn aux vdd 0 dcell
Rs1 xs1.midn mid 10k noisy=0
Xs2 vdd 0 s2p s2n cvbp cvbn aux vdd 0 dcell
Rs2 s2p mid 2k noisy=0
Vaux aux 0 {auxv}

* pump up only and down only, each on its own reference
Vpu pnu 0 dc {vcv} ac 1
Rpu vcu pnu 1k noisy=0
Xpu vdd 0 0 vdd band 0 0 vcu ibu vdd 0 cp
Xiu ibu iblu_ref vdd 0 iref
Rlu iblu_ref vdd 20k
Vpd pnd 0 dc {vcv} ac 1
Rpd vcd pnd 1k noisy=0
Xpd 0 vdd vdd 0 band 0 0 vcd ibd vdd 0 cp
Xid ibd ibld_ref vdd 0 iref
Rld ibld_ref vdd 20k

.options itl1=500 gminsteps=20
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* cell bias copied from the bias generator
op
let vp = v(xline.vbp)
let vn = v(xline.vbn)
echo "bias_point $&vp $&vn"
alter vbp dc = $&vp
alter vbn dc = $&vn
op
let i1 = (v(mid) - v(xs1.midn)) / 10e3
let i2 = (v(s2p) - v(mid)) / 2e3
let iu = (v(vcu) - v(pnu)) / 1e3
let id = (v(pnd) - v(vcd)) / 1e3
echo "stage_current $&i1 $&i2"
echo "pump_current $&iu $&id"

noise v(xline.vbn) vvc dec 10 1e4 2e10
setplot previous
wrdata noise_bias.txt inoise_spectrum onoise_spectrum
destroy all
noise v(xs1.midn) vmid dec 10 1e4 2e10
setplot previous
wrdata noise_stage1.txt onoise_spectrum
destroy all
noise v(s2p) vmid dec 10 1e4 2e10
setplot previous
wrdata noise_stage2.txt onoise_spectrum
destroy all
noise v(vcu) vpu dec 10 1e4 2e10
setplot previous
wrdata noise_pump_up.txt onoise_spectrum
destroy all
noise v(vcd) vpd dec 10 1e4 2e10
setplot previous
wrdata noise_pump_dn.txt onoise_spectrum
rusage time
.endc
.end
