* start-up sequence from bench sources, in the control block's order
* clk_en rises and preset falls at ten, run rises fill input cycles later, plus release of one
* input period. band, code and swap are held, and locked rises at tlocked.
.param ten=20n fill=10 release=0 swap=0 tlocked=1
Vpreset ctl_preset 0 pwl(0 {vdd} {ten} {vdd} {ten+50p} 0)
Ven ctl_en 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
Vrun ctl_run 0 pwl(0 0 {ten+(fill+release)/fin} 0 {ten+(fill+release)/fin+50p} {vdd})
Vband ctl_band 0 {bandlevel*vdd}
Vfreeze ctl_freeze 0 0
Vlocked ctl_locked 0 pwl(0 0 {tlocked} 0 {tlocked+50p} {vdd})
Vstrobe ctl_strobe 0 0
Vswap ctl_swap 0 {swap*vdd}
Vrng0 ctl_rng0 0 {code > 0 ? vdd : 0}
Vrng1 ctl_rng1 0 {code > 1 ? vdd : 0}
Vrng2 ctl_rng2 0 {code > 2 ? vdd : 0}
