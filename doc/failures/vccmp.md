# VC comparators: failures met during design

**Decision memory in the high comparator.** The first version drove the NAND hold latch straight
from the StrongARM outputs. A latch gate loads its side according to the state it holds, so the
StrongARM leaned towards its last decision: at tt a staircase through the threshold left the high
flag set against 16 mV of preamplifier differential, and the 5 mV overdrive decision came one
strobe late. The reset devices were not the cause (every latch node resets within about 0.6 ns of
the strobe falling at ss and 125 C), and the kick left on the 400 kohm preamplifier loads dies out
within the 40 ns low time. Fix: a kit inverter on each StrongARM output, so both sides see the same
load in either state, with the hold latch behind them. The memory is now below the bench's 1 mV
step at tt, ss and ff (vccmp bench, schematic, ngspice runs of the bench deck at each corner).

**Random flag toggles at ss and ff were numerical.** At the default tolerances the low flag toggled
across several mV near its trip. The same deck at reltol 1e-5 or a 0.05 ns step gave clean trips,
so the bench runs at reltol 1e-4 with a 2 ns maximum step, which makes the same decisions as 1e-5.
