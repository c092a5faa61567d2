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
ripple window now follows the acquisition in the same transient: from 660 ns the supply carries
9 mV of 50 MHz sine through a second source in series, and a triangle source with corners every
6.25 ps holds the step to 200 points a cycle. The loop is in lock when the ripple starts, so no
restart transient enters the jitter, and the post judges jitter from 680 ns.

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
