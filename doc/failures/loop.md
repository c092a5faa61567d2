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
