biasgen bench: VC pin current, supply current and p-well clamp over the VC sweep
.include ../circuits/biasgen.spice

Vdd vdd 0 {vdd}
Vvc vc 0 0.9

* the line reference pulls 10 uA from ibias
Iref ibias 0 10u

Xbias vc ibias vbn vbp vdd 0 biasgen

* stage 1 starving pair of one cell, on its own supply
Vddr vddr 0 {vdd}
Vmn mn 0 0.9
XMN mn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vmp mp 0 0.9
XMP mp vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt L=0.7 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options method=trap
.control
set num_threads=1

* operating point at VC = 0.9 V
op
let itot = -i(vdd) * 1e6
let istage = -i(vmn) * 1e6
let vt = v(vdd)
set vtop = "$&vt"
echo ibias_total_ua = $&itot
echo cell_stage1_ua_vc0p9 = $&istage

* VC from 0 to VDD
dc vvc 0 $vtop 0.01
let ileak = abs(i(vvc)) * 1e9
let leak = vecmax(ileak)
let isup = -i(vdd) * 1e6
let iworst = vecmax(isup)
let pw = v(xbias.pwell)
let pwmax = vecmax(pw)
echo vc_leak_na = $&leak
echo ibias_total_worst_ua = $&iworst
echo bulk_max_v = $&pwmax

* stage 1 current against VC
let icell = -i(vmn) * 1e6
let ipcell = i(vmp) * 1e6
set wr_singlescale
set wr_vecnames
wrdata biasgen_sweep.txt icell ipcell isup pw ileak
meas dc cell_stage1_ua_vc0p3 find icell at=0.3
meas dc cell_stage1_ua_vc1p4 find icell at=1.4
.endc
.end
