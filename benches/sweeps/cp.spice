Pump unit sizing: up and down unit current against drain voltage at L = 0.5, 1 and 2 um

* At tt the untrimmed up and down units differ by up to 15, 9 and 8% (L = 0.5, 1 and 2 um) over vc
* 0.3 to 1.4 V, mostly from the nmos output conductance. So the pump trims vbn from a replica, and
* keeps L = 1 um because L = 2 um doubles the area for little gain.

Vdd vdd 0 {vdd}

* 10 uA references into diodes, as the reference supplies them
Ipref pdiode 0 10u
Inref vdd ndiode 10u
XPD pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XND ndiode ndiode 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPD2 pdiode2 pdiode2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XND2 ndiode2 ndiode2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XPD5 pdiode5 pdiode5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XND5 ndiode5 ndiode5 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ipref2 pdiode2 0 10u
Inref2 vdd ndiode2 10u
Ipref5 pdiode5 0 10u
Inref5 vdd ndiode5 10u

* units (20 uA) with their drains on the swept node
Vout out 0 0.9
Vaup out dup 0
Vadn ddn out 0
XUP dup pdiode vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XDN ddn ndiode 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Vaup2 out dup2 0
Vadn2 ddn2 out 0
XUP2 dup2 pdiode2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XDN2 ddn2 ndiode2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
Vaup5 out dup5 0
Vadn5 ddn5 out 0
XUP5 dup5 pdiode5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XDN5 ddn5 ndiode5 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vout 0 1.8 0.01
let iup = -i(vaup)*1e6
let idn = -i(vadn)*1e6
let iup2 = -i(vaup2)*1e6
let idn2 = -i(vadn2)*1e6
let iup5 = -i(vaup5)*1e6
let idn5 = -i(vadn5)*1e6
wrdata cp_units.txt iup idn iup2 idn2 iup5 idn5

* worst up/down difference over vc 0.3 V to vdd - 0.4 V, untrimmed
let vtop = v(vdd)[0] - 0.4
let inside = (v(out) ge 0.3) * (v(out) le vtop)
let untrimmed_pct_l1 = 200*vecmax(inside*abs(iup - idn)/(iup + idn))
let untrimmed_pct_l2 = 200*vecmax(inside*abs(iup2 - idn2)/(iup2 + idn2))
let untrimmed_pct_l05 = 200*vecmax(inside*abs(iup5 - idn5)/(iup5 + idn5))
print untrimmed_pct_l05 untrimmed_pct_l1 untrimmed_pct_l2
.endc

.end
