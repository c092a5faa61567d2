# Spacing bench

The spacing bench builds the line as the line bench does: clkin, vcdl with its equal tap loads,
the five top-level muxes and the ten output buffers, each with 20 fF. A pulse source with 45 ps
rising and falling edges drives clk_in through 50 ohm, so the input duty is set by the bench and
not by a kit buffer. The band is 2T and the input runs at 800 MHz. VC is searched until the
rising-edge delay from c0 to c5 is 2T (2.5 ns, 500 ps a cell), and the post step
(`quorum_taps.spacing`) then takes the rising crossings of ph0 to ph9 over the last eight input
cycles and reports the worst deviation of an adjacent pair from T/10 (`error_ps`).

Without mismatch the deck also repeats the 2T search with the input high time 10 ps longer and
10 ps shorter, and searches the T band at 480 MHz for a line delay of T. A mismatch sample runs
the 2T band alone. The deck tells the two apart from the kit's mismatch switch, and the post step
from `SIGNOFF_SEED`. The [[bench]] entry `spacing` carries the row with its samples, and
`spacing_nominal` runs the same deck once without mismatch.

## Figures

| figure | meaning |
|---|---|
| error_ps | worst absolute deviation of an adjacent output pair from T/10 |
| error_pair, pairK_ps | index and signed deviation of each pair (pair K is ph K to ph K+1, pair 9 closes on ph0) |
| line_delay_ps | mean rising delay from c0 to c5 over the window |
| vc_v | VC found by the search |
| clk_in_duty_ps | high time at the clk_in pin minus T/2 |
| drift_cellK_ps | rising minus falling delay of cell K in the 2T band |
| t_drift_cellK_ps | the same in the T band at 480 MHz (no mismatch only) |
| spacing_drift_ps | largest drift magnitude of any cell in the bands that were run |
| odd_duty_sensitivity | change of the odd phases against the even ones per ps of input high time (no mismatch only) |

The post step refuses a record whose line delay over the window is more than 1.5 ps from the
target, whose line delay moves by more than 0.5 ps between the two halves of the window, or in
which VC or the input high time changes within the window. A run whose search fails writes no
record, so the row has no value and fails.

## VC search

The whole search is one transient. VC starts 0.4 V below the supply (the short side, where every
node swings fully) and is moved with `alter` at the end of each 25 ns segment, so the line never
restarts. Each segment reads the line delay at three rising edges 9 ns apart, following the edge
from c0 through every cell to c5, and extrapolates the three values geometrically (at most three
times the last change). The next VC comes from the secant on those settled estimates, cut to 0.8
of the step and to at most 0.1 V. The search ends once the delay itself is within 1 ps of the
target and changed by less than 0.5 ps in the last 9 ns, and ten more input cycles are then
written for the post step.

A delay outside half to one and a half times the target, or an edge that never arrives, counts as
a stopped line. The search then goes back to the last VC where the line ran and halves its step
limit. After three stops it gives up, writes the taps to `spacing_t2_stopped.txt` for inspection
and prints "the line stops before its delay reaches 2 input periods". After 14 segments without
convergence it gives up as well. In both cases no record is left for the post step.

## Failures met

**Edge counting paired the wrong edges.** The first deck compared the tenth rising crossing of c0
with the tenth of c5. The line swallows a different number of start-up pulses at each tap, so the
pair was two input periods apart (4.5 ns at VC = 1.4 V, where the line delay is about
2 ns). The delay is now followed cell by cell, each crossing being the first one after the
previous tap's.

**The bias is slow to settle after the line starts.** A restart from the operating point for every
VC point left the line delay creeping by 10 to 17 ps a cycle 17 ns into the run. When the line
starts switching, vbp falls by about 60 mV and then recovers over tens of nanoseconds (about
80 ns to come within 2 ps at VC = 1.0 V, tt). An operating point at each VC would have cost about
50 s of CPU a point, so the search now runs as the single transient described above.

**Two close secant points gave a wild step.** With points 6 mV apart, an extrapolation error of a
few ps gave the slope the wrong sign, and VC jumped up by 66 mV. The slope is now only updated
from points more than 20 mV apart.

**The line delay depends on the input duty.** At a fixed VC, 10 ps more input high time
shortened the c0 to c5 delay by about 13 ps at tt, which suggests that at 800 MHz the cell nodes
still carry the previous half period when the next edge arrives. The duty runs therefore search VC again, as the loop would.

**The line stops short of 2T in most mismatch samples.** In three of the first four samples at tt,
the line stopped switching at 800 MHz before its delay reached 2T, and the search ended without
a record. The last cells lose one side of their swing first, as expected of a cell whose rising
and falling ramps no longer match. In sample 4 the line stayed stopped after VC went back to a
value where it had run, so a line pushed past its stop does not recover by VC alone there.

## Results

The figures below are from the schematic at the typical corner (tt, 1.8 V, 27 C), run with
`signoff sim signoff/quorum_taps.toml spacing_nominal --corner tt` and with
`signoff sim signoff/quorum_taps.toml spacing --corner tt --samples 4` (seeds 1 to 4). The slow
and fast corners and the full 16 samples have not been run.

Without mismatch:

| figure | 2T band, 800 MHz | T band, 480 MHz |
|---|---|---|
| VC found (V) | 1.013 | 0.977 |
| error_ps | 4.90 | |
| worst pair | ph1 to ph2 (-4.90 ps) | |
| cell drift, cells 1 to 5 (ps) | -0.64, -0.74, -1.25, -1.63, -1.84 | -0.68, -0.82, -0.97, -1.20, -1.21 |
| clk_in_duty_ps | -0.02 | |
| odd_duty_sensitivity (ps/ps) | 1.53 | |

Every cell drifts by more than the 0.3 ps a cell that the spacing budget allows, and the drift
grows along the line. The odd phases move by about 1.5 ps per ps of input high time, against
the 1 ps per ps that the architecture assumes. The line delay itself moves by 1.3 to 1.4 ps per ps
of high time at a fixed VC, so the VC correction that restores 2T is part of this figure.

With mismatch:

| sample | outcome | error_ps | spacing_drift_ps | VC (V) |
|---|---|---|---|---|
| 1 | stops near a 2.30 ns line delay (c5 stops switching) | none | | 1.175 |
| 2 | reaches 2T | 62.7 (ph0 to ph1) | 47.1 (cell 5) | 0.942 |
| 3 | stops near 2.45 to 2.48 ns (c5 stops switching) | none | | 1.213 |
| 4 | stops near 2.40 ns and stays stopped (c4 and c5) | none | | 0.894 |

A sample that reaches 2T takes about 215 s of CPU and one that stops 100 to 140 s, nearly all of
it waiting for the bias to settle after each VC step. The run without mismatch takes about
10 minutes of CPU.
