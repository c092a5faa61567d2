biasgen bench: VC pin current, supply current, p-well clamp and bias settling after a VC step
.include ../circuits/biasgen.spice
.include ../circuits/dcell.spice

.param vcv=0.9 vstep=0
Vdd vdd 0 {vdd}
Vvc vc 0 pwl(0 {vcv} 20n {vcv} 20.1n {vcv + vstep})

* the line reference pulls 10 uA from ibias
Iref ibias 0 10u

* range code 2 in the T band, the nominal bias
Vrng0 rng0 vdd 0
Vrng1 rng1 vdd 0
Vrng2 rng2 0 0
Xbias vc ibias 0 rng0 rng1 rng2 vbn vbp vdd 0 biasgen

* stage 1 starving pair of one cell, on its own supply
Vddr vddr 0 {vdd}
Vmn mn 0 0.9
XMN mn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vmp mp 0 0.9
XMP mp vbp vddr vddr sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the eight cells of the line as gate load on vbp and vbn
Xl1 vdd 0 l1p l1n vbp vbn 0 vdd 0 dcell
Xl2 vdd 0 l2p l2n vbp vbn 0 vdd 0 dcell
Xl3 vdd 0 l3p l3n vbp vbn 0 vdd 0 dcell
Xl4 vdd 0 l4p l4n vbp vbn 0 vdd 0 dcell
Xl5 vdd 0 l5p l5n vbp vbn 0 vdd 0 dcell
Xl6 vdd 0 l6p l6n vbp vbn 0 vdd 0 dcell
Xl7 vdd 0 l7p l7n vbp vbn 0 vdd 0 dcell
Xl8 vdd 0 l8p l8n vbp vbn 0 vdd 0 dcell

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
destroy all

* settling after 0.1 V VC steps
* Both copies must stay within 0.2% of their final current, about 1 ps on a 500 ps cell.
set worst = 0
foreach step 0.3 0.8 1.4 -1.5 -0.9 -0.4
  let vfrom = abs($step)
  if $step > 0
    alterparam vcv = $&vfrom
    alterparam vstep = 0.1
  else
    alterparam vcv = $&vfrom
    alterparam vstep = -0.1
  end
  reset
  tran 10p 120n 0 20p
  let in_ua = -i(vmn) * 1e6
  let ip_ua = i(vmp) * 1e6
  let nfin = in_ua[length(in_ua) - 1]
  let pfin = ip_ua[length(ip_ua) - 1]
  let nerr = abs(in_ua - nfin) / nfin - 0.002
  let perr = abs(ip_ua - pfin) / pfin - 0.002
  * A measure that finds no crossing means the current never left the band, so the step time stays.
  let tn = 20.1e-9
  let tp = 20.1e-9
  meas tran tn when nerr=0 cross=last
  meas tran tp when perr=0 cross=last
  let tset = max(tn, tp)
  let settle = (tset - 20e-9) * 1e9
  if settle < 0
    let settle = 0
  end
  let wmax = max(settle, $worst)
  set worst = "$&wmax"
  echo step from $&vfrom V: settle $&settle ns, final $&nfin uA
  destroy all
end
echo bias_settle_ns = $worst
.endc
.end
