model blocks: pump currents and VC leakage against VC, detector reset pulse, loop capacitor
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@

.param vcv=0.9 bandv=0
Vdd vdd 0 {vdd}
Vband band 0 {bandv}

* pump held up only, pump held down only, pump frozen with the bias generator on VC
Vup vcup 0 {vcv}
Xup vdd 0 0 vdd band 0 0 vcup ibias_up vdd 0 cp
Vdn vcdn 0 {vcv}
Xdn 0 vdd vdd 0 band 0 0 vcdn ibias_dn vdd 0 cp
Vleak vcleak 0 {vcv}
Xfz 0 vdd 0 vdd band vdd 0 vcleak ibias_fz vdd 0 cp
* range code 2, the nominal bias
Vrng0 rng0 vdd 0
Vrng1 rng1 vdd 0
Vrng2 rng2 0 0
Xbias vcleak ibias_bg band rng0 rng1 rng2 vbn vbp vdd 0 biasgen

* a reference for each pump, the frozen one also feeding the bias generator
Xiup ibias_up ibl_up vdd 0 iref
Xidn ibias_dn ibl_dn vdd 0 iref
Xifz ibias_fz ibias_bg vdd 0 iref
Rlup ibl_up vdd 20k
Rldn ibl_dn vdd 20k

* detector: three comparisons with the feedback edge 200 ps late, then the window sweep, in
* which the lead of each comparison steps up, first with the reference ahead, then the feedback
Vref refsrc 0 pwl(@REFPWL@)
Vfed fedsrc 0 pwl(@FEDPWL@)
Vrun runsrc 0 pwl(0 0 1n 0 1.05n {vdd})
Xrefbuf refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
Xfedbuf fedsrc 0 0 vdd vdd fed sky130_fd_sc_hd__buf_2
Xrunbuf runsrc 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
Xpfd ref fed run up upb dn dnb up_wide dn_wide slip vdd 0 pfd
Cup up 0 4f
Cupb upb 0 4f
Cdn dn 0 4f
Cdnb dnb 0 4f

* loop capacitor as placed in dll
Vcap capnode 0 dc 0.9 ac 1
@CAPLINES@

.control
set num_threads=1

foreach band 0 1
  if $band = 0
    alterparam bandv = 0
  else
    alterparam bandv = {vdd}
  end
  reset
  foreach vcx @VCLIST@
    alter vup dc = $vcx
    alter vdn dc = $vcx
    alter vleak dc = $vcx
    op
    let iu = i(vup)
    let id = -i(vdn)
    let il = -i(vleak)
    echo "pump $band $vcx $&iu $&id $&il"
    destroy all
  end
end

alterparam bandv = 0
reset
tran 5p @TDETECT@ 0 10p
meas tran tdnrise when v(dn)={vdd/2} rise=3
meas tran tdnfall when v(dn)={vdd/2} fall=3
meas tran turise when v(up)={vdd/2} rise=3
meas tran tufall when v(up)={vdd/2} fall=3
let both = tdnfall - tdnrise
let uptime = tufall - turise
echo "reset_pulse $&both $&uptime"
set wr_singlescale
set wr_vecnames
wrdata detector.txt v(ref) v(fed) v(up) v(dn) v(up_wide) v(dn_wide)
destroy all

ac lin 1 1e6 1e6
let cvalue = abs(imag(i(vcap))) / (2 * pi * 1e6)
echo "c_loop $&cvalue"
rusage time
.endc
.end
