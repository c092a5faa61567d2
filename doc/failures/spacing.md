# Spacing bench

The spacing bench builds the line as the line bench does: clkin, vcdl with its equal tap loads,
the five top-level muxes and the ten output buffers, each with 20 fF. A pulse source with 45 ps
rising and falling edges drives clk_in through 50 ohm, so the input duty is set by the bench and
not by a kit buffer. The band is 2T and the input runs at 800 MHz. VC is trimmed until the line
delay from c0 to c5 is within 4% of 2T (2.5 ns, 500 ps a cell) and settled, and the post step
(`quorum_taps.spacing`) then takes the rising crossings of ph0 to ph9 over the last eight input
cycles, scales each phase's share of the line to exactly 2T and reports the worst deviation of
an adjacent pair from T/10 (`error_ps`).

Without mismatch the deck goes on with the input high time 10 ps longer and 10 ps shorter at the
same VC, and then trims the T band at 480 MHz for a line delay of T in a transient of its own. A
mismatch sample runs the 2T band alone. The deck tells the two apart from the kit's mismatch
switch, and the post step from `SIGNOFF_SEED`. The [[bench]] entry `spacing` carries the row
with its samples, and `spacing_nominal` runs the same deck once without mismatch.

## Figures

| figure | meaning |
|---|---|
| error_ps | worst absolute deviation of an adjacent output pair from T/10 |
| error_pair, pairK_ps | index and signed deviation of each pair (pair K is ph K to ph K+1, pair 9 closes on ph0) |
| line_delay_ps, line_scale | mean rising delay from c0 to c5 over the window, and the factor that takes it to 2T |
| vc_v | VC of the window |
| t2_trim_code, t2_trims | range code of the window and the number of 5 ns checks the trim took (deck) |
| clk_in_duty_ps | high time at the clk_in pin minus T/2 |
| drift_cellK_ps | rising minus falling delay of cell K in the 2T band |
| t_drift_cellK_ps, t_vc_v, t_error_ps | the same in the T band at 480 MHz (no mismatch only) |
| spacing_drift_ps | largest drift magnitude of any cell in the bands that were run |
| odd_duty_sensitivity | change of the odd phases against the even ones per ps of input high time (no mismatch only) |

The post step refuses a window whose line delay is more than 8% from its target, whose line
delay moves by more than 15 ps between the two halves of the window, or in which VC or the input
high time changes.

## VC trim

Each band starts from its operating point at code 2 and the middle of the usable VC, and VC is
then trimmed within the same transient, as a slow loop would. The line is checked every 5 ns
from 30 ns on, following an edge from c0 through every cell to c5 on both edges. VC moves only
once the line delay changes by under 1% over 5 ns and lies more than 4% from its target, by the
whole error through the secant of the last two steps (-1.25 ns/V at first, and only a secant of
0.6 to 4 ns/V, since a smaller one comes from a delay still trailing) and at most 0.3 V. The
window of nine cycles follows once the delay is within 4% of its target and changes by under
0.4% over 5 ns. A line that does not
carry its edges counts as too slow, and VC moves up by 50 mV. Where VC rests at an end of the
usable range and the delay is still off, the code moves by one and VC starts again from the
middle. After 30 checks the trim gives up and writes its window as it stands, which the post
step then judges.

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
still carry the previous half period when the next edge arrives. The duty windows hold VC, and
the post step's scaling to 2T takes out the change of line delay, as the loop would.

**A trim that acted on a trailing delay walked VC the wrong way.** Stepping VC every 5 ns by half
the error took the T band at 480 MHz from 1.0 V down to 0.32 V at code 2 while the line was still
recovering from its start (1626 ps at 30 ns, 2029 ps after 30 checks, against 2083 ps), and
never settled (build/line/spnom_tt1, tt, schematic of the candidate cell). VC now moves only once the delay
has settled to within 1% over 5 ns.

**The line stops short of 2T in most mismatch samples.** In three of the first four samples at tt,
the line stopped switching at 800 MHz before its delay reached 2T, and the search ended without
a record. The last cells lose one side of their swing first, as expected of a cell whose rising
and falling ramps no longer match. In sample 4 the line stayed stopped after VC went back to a
value where it had run, so a line pushed past its stop does not recover by VC alone there.

**Under mismatch the line stops switching close to 2T.** With the cell and bias generator of
this revision, 4 of 16 samples at tt lost an edge at c5 or put ph9 ahead of ph8 inside the
window, although the trim had brought the line to within 4% of 2T and the delay had settled
(samples 5, 6, 10 and 16 in build/line/sp16_tt2, schematic). The other 12 samples reached a
window and gave 25.8 to 131.9 ps against 15 ps. The cell's keepers move each crossing by
several ps under mismatch, far beyond the 0.5 ps keeper line of the spacing budget, so the row
stays missed until the keepers are resized.

## Results

The figures below are from the schematic of this revision's cell and bias generator, simulated
with `signoff sim signoff/quorum_taps.toml spacing --corner tt --samples 16` in
build/line/sp16_tt2 and with the nominal deck in the run folders named in the table.

| sample | error_ps | VC (V) | line scale |
|---|---|---|---|
| 1 | 111.0 | 0.747 | 0.973 |
| 2 | 84.3 | 0.850 | 1.012 |
| 3 | 103.5 | 0.709 | 0.967 |
| 4 | 61.6 | 0.688 | 0.957 |
| 5 | no window (c5 loses an edge) | 0.850 | |
| 6 | no window (c5 lags c4 by over half a period) | 0.685 | |
| 7 | 80.8 | 0.850 | 0.959 |
| 8 | 98.4 | 0.605 | 0.997 |
| 9 | 131.9 | 0.762 | 0.976 |
| 10 | no window (c5 loses an edge) | 0.737 | |
| 11 | 25.8 | 0.657 | 0.963 |
| 12 | 26.4 | 0.850 | 1.013 |
| 13 | 116.2 | 0.790 | 1.040 |
| 14 | 32.7 | 0.933 | 0.992 |
| 15 | 41.0 | 0.687 | 0.967 |
| 16 | no window (ph9 before ph8) | 0.894 | |

Every sample ran at code 2. The 16 samples took 1099 s of CPU together (user and system, on a
host shared with other simulations), about 69 s a sample.

Without mismatch (`spacing_nominal`, build/line/spnom_A_tt, spnom_A_ss and spnom_A_ff, schematic):

| figure | tt | ss | ff |
|---|---|---|---|
| error_ps, 2T band at 800 MHz | 2.27 | 3.36 | 5.01 |
| VC and code of the window | 0.85 V, code 2 | 1.02 V, code 2 | 0.81 V, code 2 |
| line scale to 2T | 0.971 | 0.991 | 1.024 |
| spacing_drift_ps | 0.59 | 0.29 | 0.48 |
| odd_duty_sensitivity | 0.92 | 0.80 | 0.38 |
| T band at 480 MHz: t_error_ps, VC | 6.85, 0.30 V | 4.52, 0.81 V | no window: 1700 ps against 2083 ps after 30 checks, code 0 |
| CPU (s) | 130 | 133 | 400 |

At ff the T band at 480 MHz needs code 0, and the trim spent its 30 checks on two code moves,
each of which restarts the bias from a step. The ff figures were printed by running the post
step again on that folder once it kept the 2T band's figures apart from a refused T band window.

## Run time

The 16 mismatch samples took 19.7 CPU-minutes in the clean-clone CI run, against 12 that the
budget allows. The deck now solves with KLU. On sample 2 of build/line/sp16_tt2, rerun on its own
netlist, that took 36 s against 56 s of CPU with six trim checks as before, and moved every
pair by at most 1.3 ps (error_ps 85.2 against 84.3, build/budget/sp_klu_2 and sp_old_2).

**A sine clock moved the odd phases.** The saturated sine that saves the line bench a fifth of
its time points (tanh of a sine with the same 36 ps from 10 to 90% as the 45 ps ramp) took
sample 2 to 33 s, but it moved the pairs by 1 to 4 ps with alternating sign (error_ps 88.5,
build/budget/sp_new_2). clkin turns the two shapes into slightly different high times, and the
odd phases follow the input's high time at about 1.5 ps per ps. The spacing bench keeps the
pulse.
