quorum-taps bdiv start testbench: enable swept over an 800 MHz period

.include ../circuits/bdiv.spice

Vdd vdd 0 {vdd}
Vband bandi 0 {vdd}
Xbd bandi 0 0 vdd vdd band sky130_fd_sc_hd__buf_2

* enable swept over one 800 MHz period
* 25 dividers on one running clock, reset released at 3 ns, each enabled 50 ps after the one
* before from 8 ns. The enable comes from a kit buffer, as from the start-up flops.
Vcks cks 0 pulse(0 {vdd} 0 50p 50p 575p 1250p)
Xcbs cks 0 0 vdd vdd clks sky130_fd_sc_hd__clkbuf_16
Vrsts rstsi 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
Xrbs rstsi 0 0 vdd vdd rsts sky130_fd_sc_hd__buf_2
.param en0=8n enstep=50p

Vsen0 seni0 0 pwl(0 0 {en0+0*enstep} 0 {en0+0*enstep+50p} {vdd})
Xseb0 seni0 0 0 vdd vdd sen0 sky130_fd_sc_hd__buf_1
Xs0 clks rsts sen0 band ys0 vdd 0 bdiv
Cls0 ys0 0 13f
Vsen1 seni1 0 pwl(0 0 {en0+1*enstep} 0 {en0+1*enstep+50p} {vdd})
Xseb1 seni1 0 0 vdd vdd sen1 sky130_fd_sc_hd__buf_1
Xs1 clks rsts sen1 band ys1 vdd 0 bdiv
Cls1 ys1 0 13f
Vsen2 seni2 0 pwl(0 0 {en0+2*enstep} 0 {en0+2*enstep+50p} {vdd})
Xseb2 seni2 0 0 vdd vdd sen2 sky130_fd_sc_hd__buf_1
Xs2 clks rsts sen2 band ys2 vdd 0 bdiv
Cls2 ys2 0 13f
Vsen3 seni3 0 pwl(0 0 {en0+3*enstep} 0 {en0+3*enstep+50p} {vdd})
Xseb3 seni3 0 0 vdd vdd sen3 sky130_fd_sc_hd__buf_1
Xs3 clks rsts sen3 band ys3 vdd 0 bdiv
Cls3 ys3 0 13f
Vsen4 seni4 0 pwl(0 0 {en0+4*enstep} 0 {en0+4*enstep+50p} {vdd})
Xseb4 seni4 0 0 vdd vdd sen4 sky130_fd_sc_hd__buf_1
Xs4 clks rsts sen4 band ys4 vdd 0 bdiv
Cls4 ys4 0 13f
Vsen5 seni5 0 pwl(0 0 {en0+5*enstep} 0 {en0+5*enstep+50p} {vdd})
Xseb5 seni5 0 0 vdd vdd sen5 sky130_fd_sc_hd__buf_1
Xs5 clks rsts sen5 band ys5 vdd 0 bdiv
Cls5 ys5 0 13f
Vsen6 seni6 0 pwl(0 0 {en0+6*enstep} 0 {en0+6*enstep+50p} {vdd})
Xseb6 seni6 0 0 vdd vdd sen6 sky130_fd_sc_hd__buf_1
Xs6 clks rsts sen6 band ys6 vdd 0 bdiv
Cls6 ys6 0 13f
Vsen7 seni7 0 pwl(0 0 {en0+7*enstep} 0 {en0+7*enstep+50p} {vdd})
Xseb7 seni7 0 0 vdd vdd sen7 sky130_fd_sc_hd__buf_1
Xs7 clks rsts sen7 band ys7 vdd 0 bdiv
Cls7 ys7 0 13f
Vsen8 seni8 0 pwl(0 0 {en0+8*enstep} 0 {en0+8*enstep+50p} {vdd})
Xseb8 seni8 0 0 vdd vdd sen8 sky130_fd_sc_hd__buf_1
Xs8 clks rsts sen8 band ys8 vdd 0 bdiv
Cls8 ys8 0 13f
Vsen9 seni9 0 pwl(0 0 {en0+9*enstep} 0 {en0+9*enstep+50p} {vdd})
Xseb9 seni9 0 0 vdd vdd sen9 sky130_fd_sc_hd__buf_1
Xs9 clks rsts sen9 band ys9 vdd 0 bdiv
Cls9 ys9 0 13f
Vsen10 seni10 0 pwl(0 0 {en0+10*enstep} 0 {en0+10*enstep+50p} {vdd})
Xseb10 seni10 0 0 vdd vdd sen10 sky130_fd_sc_hd__buf_1
Xs10 clks rsts sen10 band ys10 vdd 0 bdiv
Cls10 ys10 0 13f
Vsen11 seni11 0 pwl(0 0 {en0+11*enstep} 0 {en0+11*enstep+50p} {vdd})
Xseb11 seni11 0 0 vdd vdd sen11 sky130_fd_sc_hd__buf_1
Xs11 clks rsts sen11 band ys11 vdd 0 bdiv
Cls11 ys11 0 13f
Vsen12 seni12 0 pwl(0 0 {en0+12*enstep} 0 {en0+12*enstep+50p} {vdd})
Xseb12 seni12 0 0 vdd vdd sen12 sky130_fd_sc_hd__buf_1
Xs12 clks rsts sen12 band ys12 vdd 0 bdiv
Cls12 ys12 0 13f
Vsen13 seni13 0 pwl(0 0 {en0+13*enstep} 0 {en0+13*enstep+50p} {vdd})
Xseb13 seni13 0 0 vdd vdd sen13 sky130_fd_sc_hd__buf_1
Xs13 clks rsts sen13 band ys13 vdd 0 bdiv
Cls13 ys13 0 13f
Vsen14 seni14 0 pwl(0 0 {en0+14*enstep} 0 {en0+14*enstep+50p} {vdd})
Xseb14 seni14 0 0 vdd vdd sen14 sky130_fd_sc_hd__buf_1
Xs14 clks rsts sen14 band ys14 vdd 0 bdiv
Cls14 ys14 0 13f
Vsen15 seni15 0 pwl(0 0 {en0+15*enstep} 0 {en0+15*enstep+50p} {vdd})
Xseb15 seni15 0 0 vdd vdd sen15 sky130_fd_sc_hd__buf_1
Xs15 clks rsts sen15 band ys15 vdd 0 bdiv
Cls15 ys15 0 13f
Vsen16 seni16 0 pwl(0 0 {en0+16*enstep} 0 {en0+16*enstep+50p} {vdd})
Xseb16 seni16 0 0 vdd vdd sen16 sky130_fd_sc_hd__buf_1
Xs16 clks rsts sen16 band ys16 vdd 0 bdiv
Cls16 ys16 0 13f
Vsen17 seni17 0 pwl(0 0 {en0+17*enstep} 0 {en0+17*enstep+50p} {vdd})
Xseb17 seni17 0 0 vdd vdd sen17 sky130_fd_sc_hd__buf_1
Xs17 clks rsts sen17 band ys17 vdd 0 bdiv
Cls17 ys17 0 13f
Vsen18 seni18 0 pwl(0 0 {en0+18*enstep} 0 {en0+18*enstep+50p} {vdd})
Xseb18 seni18 0 0 vdd vdd sen18 sky130_fd_sc_hd__buf_1
Xs18 clks rsts sen18 band ys18 vdd 0 bdiv
Cls18 ys18 0 13f
Vsen19 seni19 0 pwl(0 0 {en0+19*enstep} 0 {en0+19*enstep+50p} {vdd})
Xseb19 seni19 0 0 vdd vdd sen19 sky130_fd_sc_hd__buf_1
Xs19 clks rsts sen19 band ys19 vdd 0 bdiv
Cls19 ys19 0 13f
Vsen20 seni20 0 pwl(0 0 {en0+20*enstep} 0 {en0+20*enstep+50p} {vdd})
Xseb20 seni20 0 0 vdd vdd sen20 sky130_fd_sc_hd__buf_1
Xs20 clks rsts sen20 band ys20 vdd 0 bdiv
Cls20 ys20 0 13f
Vsen21 seni21 0 pwl(0 0 {en0+21*enstep} 0 {en0+21*enstep+50p} {vdd})
Xseb21 seni21 0 0 vdd vdd sen21 sky130_fd_sc_hd__buf_1
Xs21 clks rsts sen21 band ys21 vdd 0 bdiv
Cls21 ys21 0 13f
Vsen22 seni22 0 pwl(0 0 {en0+22*enstep} 0 {en0+22*enstep+50p} {vdd})
Xseb22 seni22 0 0 vdd vdd sen22 sky130_fd_sc_hd__buf_1
Xs22 clks rsts sen22 band ys22 vdd 0 bdiv
Cls22 ys22 0 13f
Vsen23 seni23 0 pwl(0 0 {en0+23*enstep} 0 {en0+23*enstep+50p} {vdd})
Xseb23 seni23 0 0 vdd vdd sen23 sky130_fd_sc_hd__buf_1
Xs23 clks rsts sen23 band ys23 vdd 0 bdiv
Cls23 ys23 0 13f
Vsen24 seni24 0 pwl(0 0 {en0+24*enstep} 0 {en0+24*enstep+50p} {vdd})
Xseb24 seni24 0 0 vdd vdd sen24 sky130_fd_sc_hd__buf_1
Xs24 clks rsts sen24 band ys24 vdd 0 bdiv
Cls24 ys24 0 13f


.options method=trap
.tran 1p 21n 0 10p

.control
set num_threads=1
save vdd clks ys0 ys1 ys2 ys3 ys4 ys5 ys6 ys7 ys8 ys9 ys10 ys11 ys12 ys13 ys14 ys15 ys16 ys17 ys18 ys19 ys20 ys21 ys22 ys23 ys24
run

let half = 0.5*v(vdd)[1]
let low = 0.1*v(vdd)[1]

* the first output edge comes the divider's own delay after a clock edge
* Each divider's first rise is timed from the clock edge before it and set against its
* fourth rise, and y must stay below 10% of VDD until that first rise.
let sweep_ok = 1
let sweep_worst_ps = 0
let k = 0
while k lt 25
  let t_en = 8e-9 + k*50e-12
  let t_y1 = -1
  let t_y5 = -1
  meas tran t_y1 when v(ys$&k)=$&half rise=1 from=$&t_en to=21n
  meas tran t_y5 when v(ys$&k)=$&half rise=4 from=$&t_en to=21n
  if t_y1 lt 0 or t_y5 lt 0
    let sweep_ok = 0
    echo "enable sweep: divider $&k does not start"
  else
    let t_c1 = -1
    let t_c5 = -1
    meas tran t_c1 when v(clks)=$&half rise=last from=$&t_en to=$&t_y1
    meas tran t_c5 when v(clks)=$&half rise=last from=$&t_en to=$&t_y5
    let t_quiet = t_y1 - 100p
    meas tran y_before max v(ys$&k) from=$&t_en to=$&t_quiet
    let d_first = (t_y1 - t_c1)*1e12
    let d_late = (t_y5 - t_c5)*1e12
    let off_edge = abs(d_first - d_late)
    if off_edge gt sweep_worst_ps
      let sweep_worst_ps = off_edge
    end
    if off_edge gt 50 or y_before gt low or t_c1 lt 0
      let sweep_ok = 0
      echo "enable sweep: divider $&k first edge $&d_first ps after a clock edge, later $&d_late ps"
    end
  end
  let k = k + 1
end
let enable_sweep_ok = sweep_ok
print enable_sweep_ok sweep_worst_ps

.endc

.end
