iref bench: output currents, supply sensitivity, power and start-up
.include ../circuits/iref.spice

Vdd vdd 0 {vdd}
Vsupply vdd vddi 0
xref cp_pin line_pin vddi 0 iref

* consumers' diode loads
Vmcp cp_load cp_pin 0
Vmline line_load line_pin 0
XLCP cp_load cp_load vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XLLINE line_load line_load vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* start-up copy on a supply ramped from 0 V in 1 us
Vramp vr 0 pwl(0 0 1u {vdd})
xref_ramp cp_ramp line_ramp vr 0 iref
Vmramp cp_rload cp_ramp 0
XLRAMP cp_rload cp_rload vr vr sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XLRAMP2 line_ramp line_ramp vr vr sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.options method=trap

.control
set num_threads=1

op
let ibias_cp_ua = i(vmcp)*1e6
let ibias_line_ua = i(vmline)*1e6
let power_uw = i(vsupply)*v(vdd)*1e6
print ibias_cp_ua ibias_line_ua power_uw
set cp_nominal = "$&ibias_cp_ua"

* supply sensitivity over 1.71 to 1.89 V
dc Vdd 1.71 1.89 0.09
let icp = i(vmcp)
let sensitivity_pct = 100*(icp[2] - icp[0])/icp[1]
print sensitivity_pct

* start-up from a ramp
tran 2n 3u
let iramp = i(vmramp)
let last = length(iramp) - 1
let ratio = iramp[last]*1e6/$cp_nominal
let startup_ok = 0
if abs(ratio - 1) < 0.02
  let startup_ok = 1
end
let startup_ratio = ratio
print startup_ok startup_ratio
.endc

.end
