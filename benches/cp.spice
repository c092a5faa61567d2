cp bench: up and down currents, matching, charge per compare, freeze leakage, preset and power
.include ../circuits/cp.spice
.include ../circuits/iref.spice

Vdd vdd 0 {vdd}

* reference, one output for each pump
xref ibias_cp ibias_two vdd 0 iref

* switch drives, 120 ps overlap at 800 MHz in transient
Vup up_src 0 dc 0 pulse(0 {vdd} 2n 30p 30p 90p 1.25n)
Vupb upb_src 0 dc {vdd} pulse({vdd} 0 2n 30p 30p 90p 1.25n)
Vdn dn_src 0 dc 0 pulse(0 {vdd} 2n 30p 30p 90p 1.25n)
Vdnb dnb_src 0 dc {vdd} pulse({vdd} 0 2n 30p 30p 90p 1.25n)
xbup up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xbupb upb_src 0 0 vdd vdd upb sky130_fd_sc_hd__buf_2
xbdn dn_src 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xbdnb dnb_src 0 0 vdd vdd dnb sky130_fd_sc_hd__buf_2

* control levels
Vband band_src 0 dc 0
Vfreeze freeze_src 0 dc 0
Vpreset preset_src 0 dc 0
Vpreset2 preset2_src 0 dc 0 pulse(0 {vdd} 4n 50p 50p 100n 200n)
xbband band_src 0 0 vdd vdd band sky130_fd_sc_hd__buf_2
xbfreeze freeze_src 0 0 vdd vdd freeze sky130_fd_sc_hd__buf_2
xbpreset preset_src 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
xbpreset2 preset2_src 0 0 vdd vdd preset2 sky130_fd_sc_hd__buf_2

* pump under test, vc held by an ideal source
Vsupply vdd vdd_cp 0
Vvc vc 0 dc 0.9
xcp up upb dn dnb band freeze preset vc ibias_cp vdd_cp 0 cp

* second pump for the preset time, idle, on a 2 pF loop capacitor (31.6 um square)
* The 1 Mohm bleed gives vc2 a DC path so that it starts from 0 V. It takes 2 uA at the top.
Vidle idle_src 0 dc 0
Vbusy busy_src 0 dc {vdd}
xbidle idle_src 0 0 vdd vdd idle sky130_fd_sc_hd__buf_2
xbbusy busy_src 0 0 vdd vdd busy sky130_fd_sc_hd__buf_2
xcp2 idle busy idle busy band idle preset2 vc2 ibias_two vdd 0 cp
xcloop vc2 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
Rbleed vc2 0 1meg

.options method=trap

.control
set num_threads=1
op
let vd = v(vdd)
let vtop = vd - 0.4
let step = (vtop - 0.3)/11
set vd = "$&vd"
set vtop = "$&vtop"
set step = "$&step"

* static currents, usable range 0.3 V to vdd - 0.4 V and full range 0.3 V to 1.5 V, each band
foreach band 0 1
  alter vband = $band*$vd
  foreach range 0 1
    set sweep = "0.3 $vtop $step"
    if $range = 1
      set sweep = "0.3 1.5 0.1"
    end
    alter vup = $vd
    alter vupb = 0
    alter vdn = 0
    alter vdnb = $vd
    dc Vvc $sweep
    let cur = 1e6*i(vvc)
    set up_{$range}_{$band} = $curplot
    alter vup = 0
    alter vupb = $vd
    alter vdn = $vd
    alter vdnb = 0
    dc Vvc $sweep
    let cur = -1e6*i(vvc)
    set dn_{$range}_{$band} = $curplot
  end
end
setplot new
let iup_t = {$up_0_0}.cur
let idn_t = {$dn_0_0}.cur
let iup_t2 = {$up_0_1}.cur
let idn_t2 = {$dn_0_1}.cur
let iup_min_ua_t = vecmin(iup_t)
let iup_max_ua_t = vecmax(iup_t)
let idn_min_ua_t = vecmin(idn_t)
let idn_max_ua_t = vecmax(idn_t)
let iup_min_ua_t2 = vecmin(iup_t2)
let iup_max_ua_t2 = vecmax(iup_t2)
let idn_min_ua_t2 = vecmin(idn_t2)
let idn_max_ua_t2 = vecmax(idn_t2)
let mismatch_pct = 200*max(vecmax(abs(iup_t - idn_t)/(iup_t + idn_t)), vecmax(abs(iup_t2 - idn_t2)/(iup_t2 + idn_t2)))
let full_t = abs({$up_1_0}.cur - {$dn_1_0}.cur)/({$up_1_0}.cur + {$dn_1_0}.cur)
let full_t2 = abs({$up_1_1}.cur - {$dn_1_1}.cur)/({$up_1_1}.cur + {$dn_1_1}.cur)
let mismatch_full_pct = 200*max(vecmax(full_t), vecmax(full_t2))
print iup_min_ua_t iup_max_ua_t idn_min_ua_t idn_max_ua_t
print iup_min_ua_t2 iup_max_ua_t2 idn_min_ua_t2 idn_max_ua_t2
print mismatch_pct mismatch_full_pct
wrdata currents_usable.txt {$up_0_0}.cur {$dn_0_0}.cur {$up_0_1}.cur {$dn_0_1}.cur
wrdata currents_full.txt {$up_1_0}.cur {$dn_1_0}.cur {$up_1_1}.cur {$dn_1_1}.cur

* freeze leakage in both switch states, 2T band
alter vfreeze = $vd
dc Vvc 0.3 $vtop $step
let leak = vecmax(abs(i(vvc)))
set leak_dn = "$&leak"
alter vup = $vd
alter vupb = 0
alter vdn = 0
alter vdnb = $vd
dc Vvc 0.3 $vtop $step
let freeze_leak_na = 1e9*max(vecmax(abs(i(vvc))), $leak_dn)
print freeze_leak_na

* idle power, both currents in the dump
alter vfreeze = 0
alter vup = 0
alter vupb = $vd
op
let power_uw_t2 = 1e6*i(vsupply)*v(vdd)
set power_t2 = "$&power_uw_t2"
alter vband = 0
op
let power_uw_t = 1e6*i(vsupply)*v(vdd)
let power_uw_t2 = $power_t2
let power_uw = max(power_uw_t, power_uw_t2)
print power_uw_t power_uw_t2 power_uw

* up and down on together for 120 ps at 800 MHz with vc at 0.9 V, charge over four cycles
* The second pump is preset in the same run.
tran 5p 15n
let vfull = v(vdd)[0] - 0.01
set vfull = "$&vfull"
let preset_s = -1
meas tran preset_s trig v(preset2) val={$vd/2} rise=1 targ v(vc2) val=$vfull rise=1
let preset_ns = 1e9*preset_s
if preset_s < 0
  let preset_ns = 999
end
set preset_ns = "$&preset_ns"
linearize i(vvc)
let net_charge_fc_t = 1e15*mean(i(vvc)[1900,2899])*5e-9/4
set charge_t = "$&net_charge_fc_t"
alter vband = $vd
tran 5p 15n
linearize i(vvc)
let net_charge_fc_t2 = 1e15*mean(i(vvc)[1900,2899])*5e-9/4
let net_charge_fc_t = $charge_t
let preset_ns = $preset_ns
let net_charge_fc = net_charge_fc_t
if abs(net_charge_fc_t2) > abs(net_charge_fc_t)
  let net_charge_fc = net_charge_fc_t2
end
print net_charge_fc_t net_charge_fc_t2 net_charge_fc preset_ns
.endc

.end
