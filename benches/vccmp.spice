vccmp bench: trips from both sides, decision at 5 mV overdrive, kick on the loop capacitor, static current
.include ../circuits/vccmp.spice

.param coarse=0 fine=0 target=0 up_center=0 down_center=0 steps=0 high_center=0 low_center=0 level=0 rsrc=10k sweep=0

Vdd vdd 0 {vdd}
Vsupply vdd vdd_dut 0

* strobe from the control block, 40 ns high every 80 ns, first rise at 100 ns
Vstrobe strobe_src 0 pulse(0 {vdd} 100n 200p 200p 40n 80n)
xbstrobe strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

* trip ramps, 4 mV a strobe through 40 mV either side of the target and back
Vcoarse src0 0 pwl(0 {coarse*(target-0.04)} 100n {coarse*(target-0.04)} 1700n {coarse*(target+0.04)}
+ 3300n {coarse*(target-0.04)})

* then 1 mV a strobe through 6 mV either side of each coarse trip, set from the far side first
Vfine src1 src0 pwl(0 {fine*(target-0.04)} 150n {fine*(target-0.04)} 160n {fine*(up_center-0.00625)}
+ 1140n {fine*(up_center+0.006)} 1150n {fine*(up_center+0.006)} 1160n {fine*(target+0.04)}
+ 1270n {fine*(target+0.04)} 1280n {fine*(down_center+0.00625)} 2260n {fine*(down_center-0.006)})

* 5 mV steps about each measured center, moved 5 ns after the strobe falls
* Strobes 1 and 2 test the high comparator, 4 and 5 the low one, and 3 lets VC settle after the
* jump between thresholds.
Vsteps src2 src1 pwl(0 {steps*(high_center-0.005)} 145n {steps*(high_center-0.005)}
+ 146n {steps*(high_center+0.005)} 225n {steps*(high_center+0.005)}
+ 226n {steps*(high_center-0.005)} 305n {steps*(high_center-0.005)}
+ 306n {steps*(low_center+0.005)} 385n {steps*(low_center+0.005)}
+ 386n {steps*(low_center-0.005)} 465n {steps*(low_center-0.005)}
+ 466n {steps*(low_center+0.005)})

* VC ramp from 0 to VDD over 24 strobes for the static current
Vsweep src3 src2 pwl(0 0 100n 0 2020n {sweep*vdd})
Vlevel src src3 dc {level}
Rsrc src vc {rsrc}

* loop capacitor, as in the dll
xcloop vc 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25

* block under test, each flag into a kit flip-flop as in the control block
xdut vc strobe vc_high vc_low vdd_dut 0 vccmp
xffh vc_high strobe_src 0 0 vdd vdd qh sky130_fd_sc_hd__dfxtp_1
xffl vc_low strobe_src 0 0 vdd vdd ql sky130_fd_sc_hd__dfxtp_1

* A decision at 1 mV is a few mV of differential on a 1.8 V common-mode swing in the latch, so
* reltol must be 1e-4. At the default the flags toggle at random within a few mV of the trip.
.options method=trap reltol=1e-4

.control
set num_threads=1
op
let vd = v(vdd)
let half = vd/2
let high_target = vd - 0.45
set supply = "$&vd"
set half = "$&half"

* high trips, coarse
alterparam coarse=1
alterparam fine=0
alterparam target=$&high_target
reset
tran 0.5n 3350n 0 2n
let up_at = -1
let down_at = -1
meas tran up_at when v(vc_high)=$half rise=1 td=150n
meas tran down_at when v(vc_high)=$half fall=1 td=1730n
if up_at < 0 or up_at > 1730n or down_at < 0
  echo "error: the high flag did not change within 40 mV of its target in both directions"
  quit 1
end
meas tran up_vc find v(vc) at=$&up_at
meas tran down_vc find v(vc) at=$&down_at
let up_center = up_vc - 2e-3
let down_center = down_vc + 2e-3

* high trips, fine
alterparam coarse=0
alterparam fine=1
alterparam up_center=$&up_center
alterparam down_center=$&down_center
reset
tran 0.5n 2300n 0 2n
let up_at = -1
let down_at = -1
let up_again = -1
let down_again = -1
meas tran start_level find v(vc_high) at=130n
meas tran top_level find v(vc_high) at=1250n
meas tran up_at when v(vc_high)=$half rise=1 td=150n
meas tran up_again when v(vc_high)=$half rise=2 td=150n
meas tran down_at when v(vc_high)=$half fall=1 td=150n
meas tran down_again when v(vc_high)=$half fall=2 td=150n
if up_at < 0 or up_at > 1150n or down_at < 1270n
  echo "error: the high flag did not change within 6 mV of its coarse trip"
  quit 1
end
if start_level > $half or top_level < $half or up_again > 0 or down_again > 0
  echo "error: the high flag changed more than once on a ramp"
  quit 1
end
meas tran up_vc find v(vc) at=$&up_at
meas tran down_vc find v(vc) at=$&down_at
* The flag changes at the first strobe past the trip, so the trip lies half a step back.
let high_rise_v = up_vc - 0.5e-3
let high_fall_v = down_vc + 0.5e-3
set high_rise_v = "$&high_rise_v"
set high_fall_v = "$&high_fall_v"

* low trips, coarse
alterparam coarse=1
alterparam fine=0
alterparam target=0.35
reset
tran 0.5n 3350n 0 2n
let up_at = -1
let down_at = -1
meas tran up_at when v(vc_low)=$half fall=1 td=150n
meas tran down_at when v(vc_low)=$half rise=1 td=1730n
if up_at < 0 or up_at > 1730n or down_at < 0
  echo "error: the low flag did not change within 40 mV of its target in both directions"
  quit 1
end
meas tran up_vc find v(vc) at=$&up_at
meas tran down_vc find v(vc) at=$&down_at
let up_center = up_vc - 2e-3
let down_center = down_vc + 2e-3

* low trips, fine
alterparam coarse=0
alterparam fine=1
alterparam up_center=$&up_center
alterparam down_center=$&down_center
reset
tran 0.5n 2300n 0 2n
let up_at = -1
let down_at = -1
let up_again = -1
let down_again = -1
meas tran start_level find v(vc_low) at=130n
meas tran top_level find v(vc_low) at=1250n
meas tran up_at when v(vc_low)=$half fall=1 td=150n
meas tran up_again when v(vc_low)=$half fall=2 td=150n
meas tran down_at when v(vc_low)=$half rise=1 td=150n
meas tran down_again when v(vc_low)=$half rise=2 td=150n
if up_at < 0 or up_at > 1150n or down_at < 1270n
  echo "error: the low flag did not change within 6 mV of its coarse trip"
  quit 1
end
if start_level < $half or top_level > $half or up_again > 0 or down_again > 0
  echo "error: the low flag changed more than once on a ramp"
  quit 1
end
meas tran up_vc find v(vc) at=$&up_at
meas tran down_vc find v(vc) at=$&down_at
let low_rise_v = up_vc - 0.5e-3
let low_fall_v = down_vc + 0.5e-3
set low_rise_v = "$&low_rise_v"
set low_fall_v = "$&low_fall_v"

* decision at 5 mV overdrive about the middle of each pair of trips
let high_center = ($high_rise_v + $high_fall_v)/2
let low_center = ($low_rise_v + $low_fall_v)/2
set high_center = "$&high_center"
set low_center = "$&low_center"
alterparam fine=0
alterparam steps=1
alterparam high_center=$&high_center
alterparam low_center=$&low_center
reset
tran 0.05n 560n 0 0.2n
let s1 = -1
let s2 = -1
let s4 = -1
let s5 = -1
meas tran s1 when v(strobe)=$half rise=2
meas tran s2 when v(strobe)=$half rise=3
meas tran s4 when v(strobe)=$half rise=5
meas tran s5 when v(strobe)=$half rise=6
let high_rise_at = -1
let high_fall_at = -1
let low_rise_at = -1
let low_fall_at = -1
meas tran high_rise_at when v(vc_high)=$half rise=1 td=$&s1
meas tran high_fall_at when v(vc_high)=$half fall=1 td=$&s2
meas tran low_rise_at when v(vc_low)=$half rise=1 td=$&s4
meas tran low_fall_at when v(vc_low)=$half fall=1 td=$&s5
if s5 < 0 or high_rise_at < 0 or high_fall_at < 0 or low_rise_at < 0 or low_fall_at < 0
  echo "error: a flag never took its state at 5 mV overdrive"
  quit 1
end
let high_rise_ns = 1e9*(high_rise_at - s1)
let high_fall_ns = 1e9*(high_fall_at - s2)
let low_rise_ns = 1e9*(low_rise_at - s4)
let low_fall_ns = 1e9*(low_fall_at - s5)
set high_rise_ns = "$&high_rise_ns"
set high_fall_ns = "$&high_fall_ns"
set low_rise_ns = "$&low_rise_ns"
set low_fall_ns = "$&low_fall_ns"

* kick, VC held by the loop capacitor through 10 Mohm at each center and at mid supply
alterparam steps=0
alterparam rsrc=10meg
alterparam level=$high_center
reset
tran 0.05n 500n 0 0.2n
let kick = 1e3*vecmax(abs(v(vc) - v(vc)[0]))
set kick_high = "$&kick"
alterparam level=$low_center
reset
tran 0.05n 500n 0 0.2n
let kick = 1e3*vecmax(abs(v(vc) - v(vc)[0]))
set kick_low = "$&kick"
alterparam level=$half
reset
tran 0.05n 500n 0 0.2n
let kick = 1e3*vecmax(abs(v(vc) - v(vc)[0]))
set kick_mid = "$&kick"

* static current over the last 10 ns of each strobe phase, VC ramped across the supply
* A DC sweep finds the metastable point of the latches and reads up to 100 uA of crowbar current
* that never flows, so the current is taken in a transient once the latches have settled. It is
* averaged because trap rings on a source current sampled at one time point.
alterparam level=0
alterparam rsrc=10k
alterparam sweep=1
reset
tran 0.5n 2100n 0 2n
let current = 0
let k = 0
while k < 25
  let high_end = 139n + k*80n
  let high_start = high_end - 10n
  let low_end = high_end + 40n
  let low_start = low_end - 10n
  meas tran sample avg i(vsupply) from=$&high_start to=$&high_end
  let current = max(current, sample)
  meas tran sample avg i(vsupply) from=$&low_start to=$&low_end
  let current = max(current, sample)
  let k = k + 1
end
let current = 1e6*current
set supply_ua = "$&current"

* figures
setplot new
let high_target = $supply - 0.45
let high_rise_v = $high_rise_v
let high_fall_v = $high_fall_v
let low_rise_v = $low_rise_v
let low_fall_v = $low_fall_v
let errors = vector(4)
let errors[0] = abs(1e3*(high_rise_v - high_target))
let errors[1] = abs(1e3*(high_fall_v - high_target))
let errors[2] = abs(1e3*(low_rise_v - 0.35))
let errors[3] = abs(1e3*(low_fall_v - 0.35))
let threshold_error_mv = vecmax(errors)
let high_error_mv = 1e3*((high_rise_v + high_fall_v)/2 - high_target)
let low_error_mv = 1e3*((low_rise_v + low_fall_v)/2 - 0.35)
let high_memory_mv = 1e3*(high_rise_v - high_fall_v)
let low_memory_mv = 1e3*(low_rise_v - low_fall_v)
let memory_mv = max(abs(high_memory_mv), abs(low_memory_mv))
let high_rise_ns = $high_rise_ns
let high_fall_ns = $high_fall_ns
let low_rise_ns = $low_rise_ns
let low_fall_ns = $low_fall_ns
let decisions = vector(4)
let decisions[0] = high_rise_ns
let decisions[1] = high_fall_ns
let decisions[2] = low_rise_ns
let decisions[3] = low_fall_ns
let decision_ns = vecmax(decisions)
let kick_high_mv = $kick_high
let kick_low_mv = $kick_low
let kick_mid_mv = $kick_mid
let kick_mv = max(kick_high_mv, max(kick_low_mv, kick_mid_mv))
let supply_ua = $supply_ua
print high_rise_v high_fall_v low_rise_v low_fall_v
print high_error_mv low_error_mv threshold_error_mv
print high_memory_mv low_memory_mv memory_mv
print high_rise_ns high_fall_ns low_rise_ns low_fall_ns decision_ns
print kick_high_mv kick_low_mv kick_mid_mv kick_mv
print supply_ua
.endc

.end
