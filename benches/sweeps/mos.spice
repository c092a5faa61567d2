SKY130 gm/ID, ID/W and gm*ro tables at W = 1 um

* Values used for sizing, tt 27 C, VDS = 0.9 V, W = 1 um, at gm/ID = 8, 12 and 16 per volt
* (ID/W in uA/um, |VGS| and Vdsat in V). The plain pfet_01v8 at W = 1 um has a threshold near
* 0.9 V, so the pump and the reference take their PMOS currents from wide devices in moderate
* inversion.
*
* device         L     |VGS|@12  ID/W@8  ID/W@12  ID/W@16  gm*ro@12  Vdsat@12
* nfet_01v8      0.15  0.81       34.55   12.80     4.07       19    0.09
* nfet_01v8      0.3   0.79       19.32    7.67     2.84       65    0.12
* nfet_01v8      0.5   0.77       12.60    5.07     1.99      104    0.13
* nfet_01v8      1     0.73        6.55    2.53     0.95      124    0.14
* nfet_01v8_lvt  0.15  0.74       42.79   20.00     8.60       19    0.12
* nfet_01v8_lvt  0.3   0.70       22.38    9.70     4.14       69    0.13
* nfet_01v8_lvt  0.5   0.66       13.82    5.67     2.35      112    0.15
* nfet_01v8_lvt  1     0.63        6.71    2.73     1.14       79    0.14
* pfet_01v8      0.15  0.71        7.17    2.12     -          8    0.13
* pfet_01v8      0.3   0.97        5.17    1.71     0.16       63    0.13
* pfet_01v8      0.5   1.02        3.42    1.16     0.26      147    0.14
* pfet_01v8      1     1.06        1.91    0.66     0.16      570    0.15
* pfet_01v8_lvt  0.35  0.32        2.96    0.79     0.18       17    0.10
* pfet_01v8_lvt  0.5   0.40        2.12    0.57     0.11       26    0.11
* pfet_01v8_lvt  1     0.48        1.13    0.32     0.07       63    0.12
*
* pfet_01v8_lvt has no model bin below L = 0.35 um, so 0.35 stands in for 0.15 and 0.3.
* Tables go to mos_DEVICE.txt (VGS sweep: ID, gm/ID, gm*ro, Vdsat) and mos_DEVICE_vds.txt
* (ID against VDS at |VGS| = 0.6, 0.9 and 1.2 V) in the run folder.

.param vds=0.9 dvds=0.05

* nmos bias
Vgn gn 0 0
Vdn dn 0 {vds}
Vdn2 dn2 0 {vds+dvds}

* pmos bias, source at vdd
Vdd vdd 0 {vdd}
Vsgp vdd gp 0
Vsdp vdd dp {vds}
Vsdp2 vdd dp2 {vds+dvds}

* nfet_01v8
Va_n15 dn d_n15 0
Xn15 d_n15 gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_n15x dn2 d_n15x 0
Xn15x d_n15x gn 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_n30 dn d_n30 0
Xn30 d_n30 gn 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_n30x dn2 d_n30x 0
Xn30x d_n30x gn 0 0 sky130_fd_pr__nfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_n50 dn d_n50 0
Xn50 d_n50 gn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_n50x dn2 d_n50x 0
Xn50x d_n50x gn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_n100 dn d_n100 0
Xn100 d_n100 gn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_n100x dn2 d_n100x 0
Xn100x d_n100x gn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nfet_01v8_lvt
Va_nl15 dn d_nl15 0
Xnl15 d_nl15 gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_nl15x dn2 d_nl15x 0
Xnl15x d_nl15x gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_nl30 dn d_nl30 0
Xnl30 d_nl30 gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_nl30x dn2 d_nl30x 0
Xnl30x d_nl30x gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_nl50 dn d_nl50 0
Xnl50 d_nl50 gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_nl50x dn2 d_nl50x 0
Xnl50x d_nl50x gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_nl100 dn d_nl100 0
Xnl100 d_nl100 gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_nl100x dn2 d_nl100x 0
Xnl100x d_nl100x gn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet_01v8
Va_p15 d_p15 dp 0
Xp15 d_p15 gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_p15x d_p15x dp2 0
Xp15x d_p15x gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_p30 d_p30 dp 0
Xp30 d_p30 gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_p30x d_p30x dp2 0
Xp30x d_p30x gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_p50 d_p50 dp 0
Xp50 d_p50 gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_p50x d_p50x dp2 0
Xp50x d_p50x gp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_p100 d_p100 dp 0
Xp100 d_p100 gp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_p100x d_p100x dp2 0
Xp100x d_p100x gp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet_01v8_lvt
Va_pl35 d_pl35 dp 0
Xpl35 d_pl35 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_pl35x d_pl35x dp2 0
Xpl35x d_pl35x gp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_pl50 d_pl50 dp 0
Xpl50 d_pl50 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_pl50x d_pl50x dp2 0
Xpl50x d_pl50x gp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_pl100 d_pl100 dp 0
Xpl100 d_pl100 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Va_pl100x d_pl100x dp2 0
Xpl100x d_pl100x gp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=5

* nfet_01v8, gate sweep
save all @m.xn15.msky130_fd_pr__nfet_01v8[vdsat] @m.xn30.msky130_fd_pr__nfet_01v8[vdsat] @m.xn50.msky130_fd_pr__nfet_01v8[vdsat] @m.xn100.msky130_fd_pr__nfet_01v8[vdsat]
dc Vgn 0 1.8 0.005
let vgs = v(gn)
foreach dev n15 n30 n50 n100
  let id = i(va_$dev)
  let gm = deriv(id)
  let gmid = gm/id
  let gmro = gm/((i(va_{$dev}x) - id)/0.05)
  let vdsat = abs(@m.x{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  wrdata mos_{$dev}.txt id gmid gmro vdsat
  meas dc vgs_at12_$dev find vgs when gmid=12 cross=last
  meas dc id_at12_$dev find id when gmid=12 cross=last
  meas dc id_at8_$dev find id when gmid=8 cross=last
  meas dc id_at16_$dev find id when gmid=16 cross=last
  meas dc gmro_at12_$dev find gmro when gmid=12 cross=last
  meas dc vdsat_at12_$dev find vdsat when gmid=12 cross=last
end

* nfet_01v8_lvt, gate sweep
save all @m.xnl15.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xnl30.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xnl50.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xnl100.msky130_fd_pr__nfet_01v8_lvt[vdsat]
dc Vgn 0 1.8 0.005
let vgs = v(gn)
foreach dev nl15 nl30 nl50 nl100
  let id = i(va_$dev)
  let gm = deriv(id)
  let gmid = gm/id
  let gmro = gm/((i(va_{$dev}x) - id)/0.05)
  let vdsat = abs(@m.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  wrdata mos_{$dev}.txt id gmid gmro vdsat
  meas dc vgs_at12_$dev find vgs when gmid=12 cross=last
  meas dc id_at12_$dev find id when gmid=12 cross=last
  meas dc id_at8_$dev find id when gmid=8 cross=last
  meas dc id_at16_$dev find id when gmid=16 cross=last
  meas dc gmro_at12_$dev find gmro when gmid=12 cross=last
  meas dc vdsat_at12_$dev find vdsat when gmid=12 cross=last
end

* pfet_01v8, gate sweep
save all @m.xp15.msky130_fd_pr__pfet_01v8[vdsat] @m.xp30.msky130_fd_pr__pfet_01v8[vdsat] @m.xp50.msky130_fd_pr__pfet_01v8[vdsat] @m.xp100.msky130_fd_pr__pfet_01v8[vdsat]
dc Vsgp 0 1.8 0.005
let vgs = v(vdd) - v(gp)
foreach dev p15 p30 p50 p100
  let id = i(va_$dev)
  let gm = deriv(id)
  let gmid = gm/id
  let gmro = gm/((i(va_{$dev}x) - id)/0.05)
  let vdsat = abs(@m.x{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  wrdata mos_{$dev}.txt id gmid gmro vdsat
  meas dc vgs_at12_$dev find vgs when gmid=12 cross=last
  meas dc id_at12_$dev find id when gmid=12 cross=last
  meas dc id_at8_$dev find id when gmid=8 cross=last
  meas dc id_at16_$dev find id when gmid=16 cross=last
  meas dc gmro_at12_$dev find gmro when gmid=12 cross=last
  meas dc vdsat_at12_$dev find vdsat when gmid=12 cross=last
end

* pfet_01v8_lvt, gate sweep
save all @m.xpl35.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xpl50.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xpl100.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc Vsgp 0 1.8 0.005
let vgs = v(vdd) - v(gp)
foreach dev pl35 pl50 pl100
  let id = i(va_$dev)
  let gm = deriv(id)
  let gmid = gm/id
  let gmro = gm/((i(va_{$dev}x) - id)/0.05)
  let vdsat = abs(@m.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  wrdata mos_{$dev}.txt id gmid gmro vdsat
  meas dc vgs_at12_$dev find vgs when gmid=12 cross=last
  meas dc id_at12_$dev find id when gmid=12 cross=last
  meas dc id_at8_$dev find id when gmid=8 cross=last
  meas dc id_at16_$dev find id when gmid=16 cross=last
  meas dc gmro_at12_$dev find gmro when gmid=12 cross=last
  meas dc vdsat_at12_$dev find vdsat when gmid=12 cross=last
end

* drain sweeps at VGS (or VSG) of 0.6, 0.9 and 1.2 V
dc Vdn 0 1.8 0.01 Vgn 0.6 1.2 0.3
foreach dev n15 n30 n50 n100 nl15 nl30 nl50 nl100
  wrdata mos_{$dev}_vds.txt i(va_$dev)
end
dc Vsdp 0 1.8 0.01 Vsgp 0.6 1.2 0.3
foreach dev p15 p30 p50 p100 pl35 pl50 pl100
  wrdata mos_{$dev}_vds.txt i(va_$dev)
end
.endc

.end
