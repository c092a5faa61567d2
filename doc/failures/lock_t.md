# lock_t failures

lock_t runs the whole dll on transistors in the T band at 480 MHz from VC = VDD, with its start-up
sequence, swap and range code taken from the control block's RTL through d_cosim. The notes below
come from scratch copies of its deck under build/lockt, all at tt on the schematic.

## The T-band error moved with the truncation tolerance

Cause: the d_cosim bridges make ngspice cut trtol to 1 for the whole circuit, and at the analog
default of 7 the T-band error looked unmeasured (17 ps of static error moved in an earlier run). At
7 the step is held by the 40 ps maximum almost everywhere (about 640 timepoints every 20 ns, idle
or running), so an edge is computed well only where the time points fall in the same place every
cycle. The corners of the pulse input clock in these runs did that, because 480 MHz repeats
exactly. The corners of the 50 MHz system clock source do not. They are breakpoints, where ngspice
restarts at first order with a tenth of the step, and at 480 MHz they walk through the input cycle
(10 ns is 4.8 input periods) and come back to the same phase every 50 ns. Wherever one lands on an
edge in flight, that edge moves by a few ps for one cycle. In build/lockt/e7 (trtol 7, system clock
from pulses) every outlying comparison falls on such a corner. At 515.0 and 515.1 ns the corners
sat on a clk_in edge and tap0 came 3.5 ps late, and at 535.0/535.1 and 585.0/585.1 ns they sat on
tap5's way through the capture gate and fedck3 came 17 ps early. The comparison at 585.6 ns read
-25.01 ps, which cost the lock by one comparison. In the 2T band 10 ns is exactly 8 input periods
at 800 MHz, so the corners land at one phase every time, which is why the loop bench moved by only
1.4 ps.

The system clock drives nothing but the bridge into the RTL, so its shape does not matter to the
circuit, and taking its corners away costs no time points, where a step bound would.

Fix: the 50 MHz part of the loop set-up's system clock becomes a sine, `sin({vdd/2} {vdd/2} 50e6
...)` with a phase of -90 degrees, which sits at 0 V until its delay and crosses vdd/2 rising at
the same times as the pulse did (75, 95, 115 ns ...). It was tried on the scratch copies below and
is not yet in the shared set-up. lock_t runs at `xtrtol=7`.

| run | trtol | system clock | locked | lock cycles | static error (ps) | VC in lock (V) | timepoints | rejected | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| build/lockt/e7 | 7 | pulse | 0 | | | | 21,016 | 10 | 1077 |
| build/lockt/e7s | 7 | sine | 1 | 89 | 10.51 | 0.982 | 19,584 | 16 | 1051 |
| build/lockt/t1s | 1 | sine | 1 | 97 | 7.82 | 0.973 | 47,465 | 11,827 | 1793 |

e7 started from the RTL's 50 MHz sequence and ran to 660 ns, the other two started on the fast
system clock and ran to 620 ns, all on the same netlist. With the sine the two tolerances give
static errors 2.7 ps apart, against 17 ps before. At trtol 7 the error then settles without a
single outlier, with a spread of 0.21 ps over the last 100 ns against 3.1 ps with the pulse clock.
trtol 1 is the noisier run, because it rejects a quarter of its steps, and single comparisons there
sit up to 3 ps off their neighbours. The settled levels over the last 100 ns still differ (-10.3 ps
at trtol 7, -4.8 ps at trtol 1). We take that 5.5 ps as the uncertainty of the static error from
the integration. It most likely comes from the detector and pump pulses, which are about 120 ps
wide and get three 40 ps steps at trtol 7. A bound there would need a train of breakpoints placed
on the comparison in every cycle, about twice the time points, and it has not been tried. CPU times
are user plus system time on a host running eight simulations side by side.

## No lock at code 2 on the present cell

Cause: the bench itself (build/lockt/final, signoff sim at tt, present cell, input clock from the B
source without corners, system clock still from pulses, code 2, xtrtol 7) started at -915 ps and
never came within 25 ps. VC ran down to 0.42 V at 620 ns and the error stopped near -62 ps. On this
cell the line bench puts the 480 MHz lock at code 2 at VC 0.32 V with 2029 ps against the 2083 ps
period (build/line/spnom_tt1), so code 2 cannot reach T inside the usable range, and the control
block's search would step to code 1 after its timeout. The error there also carried a pattern that
repeats every 50 ns (-80, -45 and -83 ps at 487.8, 492.0 and 494.0 ns, and again at 537.8 and 587.8
ns), with a spread of 10 ps over the last 100 ns. With no corners on the input clock the system
clock's corners are the only breakpoints left in lock. The run took 706 s of CPU for 16,105
timepoints (15 rejected, 110,602 Newton iterations), a quarter fewer points than with the pulse
input clock.

Fix: lock_t takes code 1 through the override.

## An input clock without corners cost the T-band lock

Cause: with code 1, the sine system clock and the B-source input clock, which has no corners either
(build/lockt/c1s, a copy of the bench with those two lines changed), nothing holds the time points
to the edges any more. The error settled near -11 ps, but every 18.75 ns (9 input cycles) one
comparison fell to between -24 and -28.6 ps (at 442.0, 460.8 and 496.2 ns and on to 619.1 ns), with
a spread of 5.6 ps over the last 100 ns, and the last one broke the lock. The run took 680 s of CPU
for 15,765 timepoints. The pulse input clock with the sine system clock gave a spread of 0.21 ps
(build/lockt/e7s, on the previous netlist).

Fix: at trtol 7 lock_t needs the pulse input clock, whose corners fall at the same place in every
input cycle, together with the sine system clock. With both (build/lockt/c1p, present cell, code 1,
620 ns) lock_t locks.

| run | locked | lock cycles | static error (ps) | VC in lock (V) | power (mW) | spacing (ps) | timepoints | rejected | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| build/lockt/c1p | 1 | 108 | 6.16 | 0.711 | 3.98 | 5.46 | 19,842 | 96 | 714 |

The start error was -874 ps and the overshoot 0.16%. The last comparison beyond 25 ps came at 408.7
ns, so the 620 ns run held 101 comparisons, one more than a lock needs. The spread over the last
100 ns was 3.5 ps.

## 640 ns held too few comparisons

lock_t with the pulse input clock in its own deck at 640 ns (build/integ/lock_t_tt, tt, 707 CPU-s)
read comparisons of -25.0 to -27.1 ps up to 444.1 ns, then stayed within 12 ps. That left 94
comparisons before the stop against the 100 that a lock needs, so it printed locked = 0 with a
final error of 7.3 ps. The bench now runs to 680 ns. The 680 ns deck had not been run before the
clean-clone CI run that the README names.

## A run at trtol 1 broke off after the first comparison

build/lockt/t1 (trtol 1, pulse system clock, the RTL's 50 MHz start) stopped at 293.2 ns with
"Timestep too small", naming the node xdll.refhold, 1.8 ns after the first comparison and after 665
s of CPU. The same deck at trtol 7 (build/lockt/e7) runs through, and there refseen sets at 291.6
ns on the first reference capture and holds, so the latch itself behaves. This was a numerical
failure and not a race in the start-up logic.

## The loop bench with the RTL's range code

Cause: none in the range code. An earlier loop run at 800 MHz with the RTL's rng outputs on the
bench buffers did not finish in 60 minutes, against 21 minutes with bench sources there. Two 200 ns
copies of the present set-up at 800 MHz, code 3 and xtrtol 7, one with the RTL's outputs on the
buffers and one with bench sources, ran the same steps.

| copy | timepoints | rejected | Newton iterations | CPU (s) |
|---|---|---|---|---|
| build/lockt/rtlcode_buf | 10,224 | 2 | 48,344 | 456 |
| build/lockt/rtlcode_src | 10,224 | 2 | 48,286 | 471 |

Every ref and fed edge agreed within 0.05 ps. Both copies take about 1,040 timepoints every 20 ns,
idle or running, of which 800 come from the 25 ps maximum step and the rest from the input clock's
corners, at about 46 ms and 4.7 Newton iterations a point. The 760 ns deck therefore needs about
38,000 points and about 30 CPU-minutes, and eight runs side by side stretch that well past an hour
of wall time.

Fix: fewer time points, not another drive. The fast system clock start moves clk_en from about 245
ns to about 96 ns at 800 MHz, and the loop runs stop once the held comparisons are done.

## The stop cannot come in

lock_t took 15.6 CPU-minutes in the clean-clone CI run, against 10 that the budget allows. Its
stop is set by the lock definition, not by margin. In the run at 640 ns (build/integ/lock_t_tt,
tt, schematic) the error stayed between -20 and -25 ps from 355 to 444 ns, and its last
comparison beyond 25 ps came at 444.1 ns, so the 100 comparisons that lock needs end at 652 ns
at 480 MHz. The step is already 40 ps, within 4% of the 50 points a cycle that timing needs, and
the pulse input stays for the reason above. lock_t comes under budget only with a loop that
settles faster in the T band.

## Timestep too small on the 40 and 50 uA pump

With the pump at 40 and 50 uA and the 1.25 pF capacitor, lock_t at tt stopped at 259.9 ns with
"Timestep too small" at an inner node of the feedback divider's bypass latch
(xdll.xdivfed.xbypl), after 589 CPU seconds, in the signoff run of 2b49654 in the main checkout.
Before that change it had stopped at 315 ns at the pump's T-band replica leg. Both nodes are
digital and neither holds a slow charge. Three copies of the bench were run at tt side by side on a loaded host (build/lt in
each copy, schematic):

| copy | result | lock (input cycles) | static error (ps) | CPU (s) |
|---|---|---|---|---|
| 1 Tohm from every node (rshunt) | locked | 99 | 10.2 | 1482 |
| gear integration | stopped by hand at 26.6 CPU-minutes, unfinished | | | |
| step held to 30 ps | locked | 104 | 7.2 | 1455 |

The bench now holds the step to 30 ps. It keeps trap integration and adds nothing to the circuit.
One run at that step locked, so whether the shorter step removes the break-off or only moves the
time grid past it is not known. A copy with pauses in its transient (below) also passed 260 ns at
the 40 ps step, because its time grid parted from the failing run's early on. The two runs that
finished here differ by 3 ps of static error and 5 cycles of lock. Either way lock_t is over the
20 CPU-minutes a bench may take.

## Lock run ended by count (tried, not taken)

A copy of lock_t that paused its transient for checks and stopped once the post's own count held
104 comparisons (the 100 of the lock definition and four more) locked at tt in 98 cycles with
9.99 ps of static error and stopped at 605.95 ns instead of 680 ns, in 22.4 CPU-minutes on a host
running ten or more simulations (build/loop/lock_t in a separate worktree, schematic, 40 ps step).
It is not taken for the reason given under the same heading in loop.md.
