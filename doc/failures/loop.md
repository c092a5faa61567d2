# Loop failures

## Behavioural line too slow at 800 MHz

The first behavioural loop (benches/behavioural/loop.spice, tt) modelled each cell as one ramp
stage that reached mid-supply after one cell delay. At 800 MHz a full swing then took twice the
cell delay, longer than the 625 ps half period, so the ramp never reached a rail and the first
feedback edge came about 9 ns late. The detector held up for the whole gap and pumped VC far
above VDD. We split each cell into two ramp stages of half the delay, as the transistor cell has,
and clamped the behavioural VC to the rails. Both bands then locked from VC = VDD.

## Divider pairing lost at start-up

The first transistor loop at 800 MHz (loop bench, tt) never locked. The clkin retiming flip-flops
come out of the operating point in either state, and with clk_en raised 4 ns after the clock
started, two pulses passed the gate before the flip-flops had clocked in the low enable. Their
edges reached the feedback divider after the dividers left reset, so the feedback divider was one
input edge ahead of the reference divider. The detector then compared edges one input period
apart and drove VC to the rail. We now start the clock at 0.5 ns and hold clk_en low until 11 ns,
with run at 10 ns, so the flip-flops have flushed and the line is empty before the dividers are
released. The control block must keep the same order: clk_en low for at least three input cycles
before run rises.

## Loop hunting behind a slow bias

With the loop capacitor at 0.5 pF and 40 uA in the T band (lock_t bench, tt), VC swung between
0.14 and 1.47 V and the detector error between -370 and +370 ps without settling. The line
delay lagged VC by tens of nanoseconds, because the body-driven branch's p-well follower ran on
about 0.05 uA, so the loop saw a slow extra pole well inside its bandwidth. The p-well is now
driven through a resistive divider from a buffered copy of VC and follows in about 1 ns. vbp and
vbn still need 28 to 52 ns to settle within 0.2 % after a 0.1 V step of VC (biasgen bench, tt),
because they carry about 2 pF of cell gates, so the loop gain is kept at the low end of the window.

## 2T band loses the line at 800 MHz

In the loop bench at 800 MHz (tt) the loop acquired from VC = VDD and reached a detector error of
-2 ps at VC = 0.81 V, about 135 ns after clk_en. The bias lag then carried the line about 10 ps a
cell past the 500 ps lock point, and the line stopped: at 800 MHz a cell longer than about 510 to
530 ps no longer completes its swing, because the low pulse shrinks along the line (see the line
notes). With no feedback edges the detector held up, VC ran to the rail, and the dividers lost
their pairing when edges returned, so the loop sat at +680 ps. Lowering the loop gain did not
help while the cell has no margin at 800 MHz. This is open: the 2T band needs a cell that
switches fully at 800 MHz well beyond 500 ps, and the control block's restart on a lost lock.

## Input period moved by the prescaler

In lock at 480 MHz (lock_t bench, tt, 0.5 pF) the detector error alternated by about 20 ps from
one comparison to the next, and the input period at ph0 varied between 2071 and 2096 ps in an
eight-cycle pattern. The prescaler's TSPC input sat straight on clk_in, and its input load
changes with the divider state, so the bench driver's edges moved with it. A DLL compares the line
with the input period, so this went straight into the error. The prescaler now has its own kit
clock buffer.

## Overshoot from the pump trim

lock_t at tt overshot its -515 ps start error to +90 ps. Probing the bias nodes, the pump's
replica node (rep) and its trim output while VC slewed showed two lags. vbp followed VC about
15 ns late, which alone gives a few percent. The larger one was the pump trim. With 0.5 pF on
rep the trim loop had a time constant of about 30 ns, and at VC = VDD it sits saturated, because
the replica cannot follow VC above about 1.44 V. On the way down rep trailed VC by up to 190 mV,
the trim held the down current up to 55% high, and after the error crossed zero the reset pulse
alone still pulled about 1.3 fC a comparison out of the capacitor, which the detector reads as
66 ps of error. VC went 120 mV past its lock value before it turned. The rep capacitor is now
50 fF. rep then trails VC by 3 to 26 mV while VC slews at 16 mV/ns (pump_slew bench, tt) and
rings out within 20 ns, and the pump's static match is unchanged (cp bench, 1.54%, 1.58% and
1.06% at tt, ss and ff). The own row trim_tracking holds the gap under 40 mV.
In the same lock_t run with the 50 fF trim (tt, schematic, a probe copy of the bench), VC turned
14 mV past its lock value instead of 120 mV, and the detector error went from -513 ps to within
7 ps of its final value with no crossing, against +90 ps before. The loop is slower for it,
because the high down current had been adding gain.

## Ripple run could not restart the RTL

The first ripple run was a second transient after `reset`, started from the acquisition's final
VC. With the control block under d_cosim, ngspice's Icarus shim refuses a second run ("This VVP
simulation has already run and can not be reused"), and the run was void (loop bench, ss). The
ripple window now follows the acquisition in the same transient: from 680 ns the supply carries
9 mV of 50 MHz sine through a second source in series. The loop is in lock when the ripple
starts, so no restart transient enters the jitter, and the post judges jitter from 681 ns.

## XSPICE halved the loop bench's speed

With the d_cosim bridges in the deck, ngspice cut trtol from 7 to 1 for the whole circuit, and
the loop bench at ff ran out of its 30 minutes in the transient operating point, which also
failed its gmin and source stepping because the bridge outputs sat at mid-supply before the RTL
had run. The loop bench now sets `xtrtol=7`, the bridges start low (out_undef = 0) and VC starts at
VDD. It then took 717 s at tt, 670 s at ss and 1022 s at ff, and at tt its static error moved
from 3.2 to 1.8 ps and its ripple jitter from 2.6 to 1.4 ps against the run at trtol 1. In the
T band the same change moved the static error from about -5 ps to -21.5 ps and lock_t lost its
lock by 1 ps at the last comparison, so lock_t keeps trtol at 1.

## No lock at the slow corner: the first pulse dies in the line

At ss the 2T loop starts with a detector error of +1.18 ns and stays at +1.22 ns with VC at the
top of its range (loop bench, ss). A probe of the same start at ss (the RTL's sequence, VC preset to
VDD) shows why. clk_en rises at 205.2 ns, c0 switches at 209.10, 210.33 and 211.57 ns, and c5
first switches at 212.74 ns, 2.42 ns after the second c0 edge: the first pulse never reaches c5.
After 200 ns idle every node of the line sits at a rail, while at 800 MHz the running nodes swing
only about 80% (mid nodes 0.14 to 1.48 V at ss), so the first edge has further to go than the
next one and the first high pulse narrows at each cell until it vanishes. The feedback divider
then counts from the second edge and pairs edges one input period apart. The control block
restarts on its lock timeout, but the same start repeats. This is open. It goes away with a
cell that switches fully at 800 MHz, and a start-up that does not rely on the first pulse (for
example a divider release a whole number of line delays after clk_en) would also cure it.

## No lock at the slow corner at code 3: still the first pulse

Raising the range code to 3 did not cure the ss loop (loop bench, ss, schematic, run folder
build/loopss_ss). The detector starts at +1060 ps and holds +1117 ps from about 300 ns on. VC
falls from 1.73 V at the start to 1.649 V and stays there, although every comparison carries a
1.26 ns up pulse against a 0.14 ns down pulse, because 61 mV under VDD the pump's up source has no
headroom left.

The line is not the limit. At that VC the record shows cells of 471 to 475 ps (in the 2T band c0
to c4 appear on ph0, ph4, ph8, ph2 and ph6), and every output swings from rail to rail, so the
line is about 25 ps a cell faster than the 500 ps it needs and the right move would be down. An
open line at ss and code 3, with the real reference and both band dividers on its taps, gives 512
ps at VC = 1.0 V, 489 ps at 1.2 V and 469 ps at VDD at 800 MHz, which puts the lock point near 1.1
V (schematic, build/loopss_open). At 400 MHz the same line gives 499 ps at 1.31 V, the line
bench's 796 MHz reach. At 800 MHz the nodes no longer swing fully, and each cell is about 20 ps
shorter.

The pairing is what fails, as it did at code 2. The first pulse after clk_en narrows from cell to
cell (high for 580, 550, 518, 466 and 252 ps at c0 to c4) and never reaches c5. The reference
divider rises on it at 209.44 ns and the feedback divider on the second pulse at 212.97 ns, so the
detector compares edges one input period apart and reads 5 x 474 - 1250 ps, about +1120 ps, which
asks for a shorter line. The harmonic flag is high from 210.8 ns, as it should be, because the
line itself runs at the right multiple. A second run of the same deck gave the same record to the
picosecond (build/loopss_probe).

We tried a clock gate that stretches the first pulse, on copies of clkin and of the bench (the
netlist is build/loopss_proposed_clkin.spice). inp rises as soon as the retimed enable arrives,
and a third flop, clocked by the next rising input edge, hands inp back to the clock, so the first
pulse is about 450 ps longer and every later pulse is untouched. In the open line at ss it reaches
c5 at 985 ps and both dividers count it at VC = 1.71, 1.5 and 1.3 V (build/loopss_exp). At 1.1 V
the low pulse behind it dies at c5 instead, so the stretch only covers a start from the top of VC,
which is where the control block starts. With it the ss loop pairs correctly (first feedback edge
from the first pulse, c5 high for 987 ps) and settles at VC = 1.20 V with a static error of 8.7 ps
(schematic, build/loopss_wide2_sslong, run on to 800 ns without ripple). It enters the 25 ps band
at 424.5 ns, though, so the 660 ns acquisition of the loop bench holds only 95 comparisons, five
short of a lock. At tt the same copy locks with a static error of 6.6 ps and lock after 137 input
cycles (build/loopss_wide2_tt). At ff it pairs correctly too, but the loop settles at -34 ps with
VC at 0.27 V, below the usable range (build/loopss_wide2_ff). That error comes after acquisition,
at the bottom of VC, and not from the start. The stretch costs the clkin bench its first-pulse
figure (453 to 519 ps against 5 ps, by design) and raises duty distortion at ss from 0.2 to 2.2 ps
(build/loopss_clkin_wide2_ss). We have not put it into the clkin block, because it needs the
first-pulse row restated and an acquisition that runs to about 675 ns at ss. A start that does not
depend on a pulse crossing an idle line would need neither, so this stays open.

## Ripple window ran on a clean supply

The loop bench set `ripple` and `tripple` on its first line and then included the shared set-up,
whose own defaults (no ripple, a start at 1 s) came later. ngspice keeps the last definition of a
parameter, so every ripple window so far ran with a flat 1.8 V supply and at the acquisition's
25 ps step (loop bench, tt, build/startup/loop_tt1: VDD between 1.8 and 1.8 V from 670 to 760 ns).
The supply_jitter figures up to then measured a clean supply. The deck now sets both after the
includes, and a deck that wants other values must do the same.

## Step limit of the ripple window

The tick source that holds the ripple window at 200 points a cycle had a corner every 6.25 ps and a
1 fs flat top. After every corner ngspice restarts at a tenth of the gap to the next one, so on a
small test deck it took 20,048 points over 10 ns against 1,766 with a 6.25 ps maximum step. The
tick then had a corner every 25 ps and no short segment, which gave 1,817 points over 10 ns (about
230 a cycle, the longest step 13 ps), the cost of a 6.25 ps maximum step. It has since been
removed (next note).

## Ripple window stopped at tt on a tick corner

Twice at tt the loop bench locked and then stopped inside the ripple window with "Timestep too
small", at 690.5 ns naming xdll.refhold (build/startup/loop_tt4) and at 687.875 ns naming an
internal node of the detector's kit flop (build/startup/loop_tt5). Both times fall exactly on a
corner of the 25 ps tick source, with ref and fed falling. The point on the corner was accepted
with normal values and no XSPICE warning, and the step reported at the end, 3.1e-23 s, is the
minimum step cut once more by 8. So Newton failed at the first step after the corner and at every
shorter step down to the minimum. That rules out a breakpoint placed an ulp away, because ngspice
drops breakpoints and d_cosim's step cuts that come closer than ten minimum steps. We did not find
the element that fails. An ss run with a pulse system clock (build/startup/loop_ss4) and a tt run
with a pulse input clock (build/startup/loop_tt3) got through their windows with the tick.

We removed the tick source, and the ripple window now runs on the deck's 25 ps maximum step, 50
points a cycle. On the same cells netlist as loop_tt5, with nothing else changed, tt runs to its
end and locks with the same figures to the last digit (build/loop2/tt_tree, schematic). The
ripple jitter there is 13.3 ps pp against 17.6 ps in loop_tt3 with the tick, so the coarser grid
may read it somewhat low. This fix is proven at tt only.

## 2T start missed its tap0 edge at ss

With the feedback-side start the reference divider must start on the first tap0 edge after the
first feedback edge when D at VDD is above T. In the 2T band fedseen, which opens the reference
capture gate, went through four buffers, as many as the capture clock, and then through two
gates, so a tap0 edge that came less than about 150 ps after the feedback edge was not caught. At
ss on code 3 D at VDD is 2T - 183 ps, and in the loop bench (RTL code, build/startup/loop_ss2,
schematic) the tap0 edge came 145 ps after the tap5 edge. The reference divider started one edge
late, the first comparison was feedback-first by 1397 ps, and VC ran down to 0.07 V as the loop
drove the line towards 3T. The restart with the other reading started the reference one edge
later still (-2647 ps). The set path and its copy in the D reading now have one buffer, so the
capture threshold lies before the tap0 edge instead of after it. Near D = T the earlier threshold
moves where the reading changes, and the reading, which shares it, keeps the pairing right there.

## Loop bench over its CPU budget

The loop deck costs about 47 ms a time point at every corner, three quarters of it in device
evaluation (1764 transistors in the dll, 476 of them in the start-up logic), at about four Newton
iterations a point. With the step held to 25 ps a run costs about 2.4 CPU-minutes every 60 ns
whatever the line is doing, so the old 760 ns run took 30 CPU-minutes at tt
(build/startup/loop_tt1). Three changes took points out without touching the judged span. The
system clock runs its first 15 cycles at 5 ns, so clk_en comes at 80 ns instead of 225 ns. The
input clock is a saturated sine instead of a pulse, whose four corners a cycle were breakpoints
worth about a quarter of the points. The ripple window's tick has corners 25 ps apart. The ss run
then took 18.1 CPU-minutes for 702 ns (build/startup/loop_ss4) against 24.1 for 644 ns with the
pulse clock (build/startup/loop_ss3). Without the tick the tt run takes 15.9 CPU-minutes for
702 ns (build/loop2/tt_tree). What is left is the judged span itself: 100 comparisons are
250 ns, and the ss acquisition takes another 264 ns.

## Overshoot with the regenerative cell

On the regenerative cell the loop overshoots by 17.0% at tt and 18.6% at ss from VC at
VDD (build/startup/loop_tt3, loop_ss4, schematic), against 7.3% on the old cell
(build/startup/loop_tt1) and the 10% that a start from VDD may take. Both still lock. The rise
points at a higher line gain near the lock point with the new cell and bias, which the model has
to confirm before the pump current or the loop capacitor is set again.

## ff start on code 2 with the regenerative cell

At ff on code 2 the new line is fast: D at VDD is 995 ps, below T (build/startup/loop_ff4, RTL
code, schematic). The reading said below T, the reference divider took the second tap0 edge
after the first feedback edge, and the first comparison was the right one, feedback-first by
1503 ps. The loop came to +102 ps within 20 comparisons, but VC went on down to 0.30 V, where
the line no longer carries an 800 MHz edge, the pairing was lost and the control block restarted
(clk_en low at 240 ns). The restart with the other reading paired wrongly, and a third start came
at 700 ns. Code 2 puts the lock point near the bottom of VC at ff on this cell, so the overshoot
runs past the switching limit. The code the search settles on at ff has to be found again for
this cell, and the overshoot brought back under 10%.

Code 1 at ff does not lock either (build/loop2/ff_ob, a copy of the loop deck run outside
signoff on the committed cells netlist, schematic). The first start swung between -1.0 and
+1.3 ns with VC between 0.62 and 1.45 V, and the control block restarted at 240 ns with swap. The
second start settled at +54 ps with VC at 1.54 V and stayed there to 680 ns. The line is still
too long there, and the pump has no more up current to give so close to VDD. At ff the lock point
lies near the bottom of VC on code 2 and above 1.54 V on code 1, so neither code gives the loop
room. The run took 21.8 CPU-minutes.

## ff undershoot drops the 2T line at 800 MHz

At 800 MHz the 2T line runs each cell at 500 ps against a 625 ps half period, and it drops edges
from about 550 ps. A loop that undershoots the line by more than about 10% of the cell delay
therefore loses its pairing. At ff on code 1 the gain per comparison was about 0.2 (0.5 pF,
40 uA), against a bias lag of 15 to 28 ns, or 6 to 11 comparisons. In build/loop2/ff_ob the first
start took VC from 1.9 V to 0.59 V in 16 comparisons, the line dropped an edge (a 13.4 ns up
pulse), and the second try did the same at VC 0.80 V. The tt and ss runs overshot 17 to 19%, just
short of that limit.

We swept the model with its measured lag first. Halving the 2T gain brought ff code 1 from 23.7%
to 6.2% and tt and ss under 3%, and every band edge still locks within 400 input cycles. On
transistors (copies of the loop deck to 420 ns, build/loop3) ff locked with no restart at twice,
2.5 times and three times the capacitor, overshooting 12.0%, 6.6% and 3.1%. Raising the capacitor
alone would also slow the T band, so we kept its gain and cut only the 2T band's. The pump's band
leg is now one finger that is on in the T band (25 uA, was 20) and off in the 2T band (20 uA, was
40), and the capacitor is 17.7 um square (about 0.64 pF). That is 0.4 of the old 2T gain, the same
as the 2.5 times capacitor, and the T band's gain is unchanged.

With the lock run cut to 610 ns (build/loop3/tt, ss and ff, schematic, post run by hand with
`--stop 610n --ripple-stop 632n --ripple-from 611n`):

| corner | locked | lock (input cycles) | static error (ps) | overshoot | VC in lock (V) | CPU (min) |
|---|---|---|---|---|---|---|
| tt | 0 | none | final error 27.6 | 0.4% | 0.640 | 19.2 |
| ss | 1 | 167 | 4.51 | 0.2% | 0.778 | 17.4 |
| ff | 1 | 116 | 1.35 | 6.6% | 1.022 | 26.5 |

ff and ss lock. At tt the loop settles at about -25 ps and drifts to -27.6 ps by 610 ns with VC
nearly still, so the pump balances with the dn pulse about 25 ps longer than up. That is a fixed
charge of about 0.5 fC per comparison, which gave the old 10.1 ps at 40 uA and doubles as a time
error at 20 uA. The static error scales with 1/I, so the 2T gain has to come down through the
capacitor and not the current. The next step is a 2.5 times capacitor with 40 uA in the 2T band,
and a T band current raised to 50 uA to keep its gain. A pump scaled to 40 and 50 uA on the present
switches missed pump_match (8.2% at tt, 11.7% at ss, build/loop3/cpB_tt and cpB_ss), so the
switches and the replica must be sized for it first.

## Pump band pin tied to a rail

Two variants kept the 2T current up by tying the pump's band pin to a rail in the dll instead of
the band net: both units on in both bands (40 uA) with a 1 pF capacitor, and the one-finger leg
on in both bands (25 uA) with 0.64 pF. Neither loop run got past its operating point. At tt, ss
and ff ngspice's gmin and source stepping failed (singular matrix at a node of the VC comparators'
ladder) and the transient operating point ran on for over 30 minutes, and the T-band lock_t run of
the first variant had used 51 CPU-minutes without finishing (build/integ2 and build/integ3, runs
stopped by hand). The same netlist with the band net on the pin converges at once, so the cause
lies in the operating point's path and not in the circuit's function. It was not found, and the
pump stays on the band net.

## 2T loop on the 40 uA pump and 1.25 pF

With 40 uA in the 2T band, 50 uA in the T band and the capacitor at 25 um square (about 1.25 pF),
the gain per comparison is the same as with 20 uA on 0.64 pF, and the pump's fixed charge now reads
as half the time error. The loop locks at all three corners (build/pump/loop_tt, loop_ss and
loop_ff, schematic, signoff sim with the post as in the configuration):

| corner | locked | lock (input cycles) | static error (ps) | overshoot | VC in lock (V) | power (mW) | ripple jitter (ps pp) | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 129 | 9.87 | 0.27% | 0.619 | 6.06 | 20.8 | 18.9 |
| ss | 1 | 165 | 3.53 | 0.42% | 0.777 | 5.44 | 19.1 | 17.8 |
| ff | 1 | 106 | 2.64 | 6.64% | 1.022 | 7.04 | 25.0 | 29.2 |

At tt the error now settles near -13 ps, against -25 to -27.6 ps at 20 uA, which confirms that the
balance sits at a fixed charge and not a fixed time. At ff the error drifts between -1 and +1.4 ps
and dips to about -17 ps once every 50 ns, and the largest error after lock is 24.9 ps
(at 266.1 ns), so the ff lock holds with little to spare.

The lock run cannot be cut to bring ff under its 20 CPU-minutes. The stop is set by ss, whose last
comparison beyond 25 ps comes at 327.9 ns, so its 100th held comparison is at 577.9 ns, and the run
to 610 ns keeps only 12 comparisons in hand. The ss lock comes no earlier than with the old pump
(165 against 167 cycles), and cutting the stop to 580 ns would save about 5% of the ff run, against
the 46% it is over. The stop therefore stays at 610 ns and the ripple window at 611 to 632 ns. The
CPU times are user plus system time on a host shared with other simulations.

## Lock run ended by count (tried, not taken)

The fixed 610 ns stop is set by ss, so tt and ff hold lock for about 30 and 40 comparisons more
than the lock definition asks. A copy of the deck paused its transient with `stop after` a number
of time points, and at each pause the post's own count said whether the last 104 comparisons were
held. Once they were, the ripple source's delay was altered to that time, the 22 ns window ran and
the run stopped. The RTL's locked output could not serve as the stop, because it rises only after
64 system clock cycles (1.28 us) without a window flag and stays low to 632 ns in every run.

| corner | run | lock stop (ns) | locked | lock (cycles) | static error (ps) | VC (V) | power (mW) | ripple jitter (ps pp) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | fixed | 610 | 1 | 129 | 9.87 | 0.619 | 6.06 | 20.8 | 22.2 |
| tt | count | 543.8 | 1 | 129 | 8.81 | 0.618 | 6.06 | 21.5 | 20.9 |
| ss | fixed | 610 | 1 | 165 | 3.53 | 0.777 | 5.44 | 19.1 | 20.4 |
| ss | count | 589.3 | 1 | 165 | 3.37 | 0.777 | 5.45 | 19.6 | 18.9 |
| ff | count | 610 | 0 | | final error 17.7 | | | | 37.9 |

Runs build/loop/tt, ss and ff of a separate worktree (count) and the signoff run of 2b49654 in the
main checkout (fixed), schematic, on a host running ten or more simulations. The static error is
the mean from the lock point to the stop, and at tt the error is still settling in lock (from about
+2 ps at 320 ns to -13 ps at 420 ns), so a shorter window reads it lower. The count saved 66 ns of
632 at tt and 21 ns at ss, and nothing at ff, where the run did not lock. The last changes to the
deck's control flow ran only on a copy with behavioural sources. The saving does not bring a
corner under its 20 CPU-minutes, and a deck that calls Python between pauses is one more thing
that can stop every loop figure, so the fixed stop stays.

## ff lock on the 25 ps limit

In the count run at ff the error kept single comparisons beyond 25 ps after the acquisition
(-26.6 ps at 281.1 ns, -49.1 ps at 321.1 ns, and -25.3 to -26.7 ps at 331 to 456 ns) between
others at -23 to +20 ps, so only 61 comparisons were held by 610 ns. From 470 ns the error stayed
between -17.8 and +0.6 ps. build/pump/loop_ff held lock with a largest error of 24.9 ps after the
lock point, so the ff lock sits on the limit and the integration decides it. The largest errors
repeat about every 12.5 ns from 400 to 465 ns. This is open.

## ff costs more Newton iterations, not more time points

At ff the loop bench costs about 1.6 times the CPU per simulated nanosecond of tt. From ngspice's
`rusage all` in the count runs, the step sits at the 25 ps bound nearly everywhere at every corner
and an iteration costs the same, but ff needs far more iterations a point once the line runs.

| corner | simulated (ns) | timepoints a ns | rejected points | iterations a point | ms an iteration |
|---|---|---|---|---|---|
| tt | 565.8 | 40.4 | 0 | 5.57 | 9.9 |
| ss | 611.3 | 40.4 | 0 | 5.02 | 9.6 |
| ff | 632.0 | 41.8 | 328 | 8.85 | 10.0 |

Copies run to 120 ns (line idle until clk_en at 80 ns) took 4.56 and 5.69 iterations a point at
tt and ff. Two ff copies to 200 ns took 8,465 points at 7.6 iterations a point with the 25 ps bound
and 10,225 points at 6.1 with 20 ps, for the same CPU time (692 and 689 s), while the acquisition's
comparisons moved by up to 37 ps, so a tighter bound does not pay. The nodes that hold Newton back
at ff have not been found, and ff stays over its 20 CPU-minutes.

## Release inside the old wrong-pairing window, and the reference stopped in lock

The loop_release bench releases run in the middle of the last 2T - D before a tap0 edge, where a
common release of both dividers used to pair the wrong edges, then stops the input 20 ns after
locked rises. Both runs paired rightly and locked at the 2T multiple (build/release_tt and
release_ss, signoff sim on 9929655, schematic):

| corner | locked | harmonic in lock | lock (input cycles) | static error (ps) | VC in lock (V) | VC 40 ns after the last input edge | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 1 | 1 | 133 | 5.89 | 0.616 | 0.0000 V, from 0.624 V | 1383 |
| ss | 1 | 1 | 177 | 10.74 | 0.785 | 0.0012 V, from 0.788 V | 1227 |

VC was not held. The last feedback edge finds no reference partner, so dn stays high and the pump
pulls VC to ground in about 20 ns. The fast freeze never acts, because dn_wide is a flop clocked
by the up side's flop output (qup), and with the reference stopped qup never rises, so the flag
that should freeze the pump is never set. Each window flag is therefore a record of the last
comparison and not a level that a lost edge can raise.

The fix is a level for the freeze alone: dn and a copy of dn delayed by the window, ANDed (and
the same for up), so that a pulse longer than the window freezes the pump while it lasts whether
or not its partner ever comes. The control block keeps reading the clocked flags. This is not
built yet. The logic bench's reference_loss case passes, because its model detector sets dn_wide
on the last feedback edge, which the circuit does not do.
