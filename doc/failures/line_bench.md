# Line bench

The line bench (`benches/line.spice`, post step `quorum_taps.line`) drives the vcdl through clkin
from a 50 ohm source, with the five top-level muxes on its taps and the band divider inputs on
tap0 and tap5. It measures the cell delay at 400 MHz in both bands at every range code, on the
grid 0.3 V, 0.8 V, the usable top (VDD - 0.4 V) and 1.5 V. At the fast corner the usable top lies
within 50 mV of 1.5 V, so 1.15 V takes its place. The 400 MHz curves give the gain ratio, the
band reach of each code and the stage rise and fall match of cell 3 in the 2T band.

Each band edge is then checked at its own frequency, f = 1/(5 d) in the T band and 2/(5 d) in
the 2T band: the top edge at code 3 and the usable top of VC, the bottom edge at code 0 and
0.3 V. The check runs on in its point's transient for six cycles at the edge's frequency (1% up
from the delay that the deck reads), and the edge counts only where every stage node and tap of
cells 1 to 5 swings by at least 90% of VDD over the last three of them.

An edge whose outer check fails is searched inwards along its own code's curve. The deck reads
the worst swing itself and checks the 0.8 V point of that code at its own frequency as well. If
that passes, three bisection steps in VC between 0.8 V and the outer VC each run a point of their
own (kind `search`, settled at 400 MHz like the grid points) followed by a check. The post step
judges every check again from the record and takes the outermost one that swings at least 90%,
and the edge is then that point's frequency, 1/(5 d) or 2/(5 d) from its settled 400 MHz delay,
printed with `_searched = 1` and the point's VC. If no check further in passes, the edge has no
figure. The search points are kept out of the delay curves, so the gain ratio still comes from
the 400 MHz grid alone. In the 2T band the half period at an edge's own frequency is always 1.25
cell delays, so the swing there depends on the cell current only, and at tt it crosses 90%
between the top and the middle of the code 3 curve (88.7% at 1.4 V, 90.7% at 1.1 V, 92.6% at
0.8 V in the probe deck of build/line2/probe, schematic, with the netlist of the line_A_tt run).

## How a point is run

Every point is a transient of its own from the operating point at its VC, code and band. Only
sources change between points (`alter`), so no `reset` is needed, which would reload the kit
(about 14 s a time). A point runs on in 5 ns steps from 25 ns until its line delay moves by
under 0.4% over its last two cycles, or to 70 ns. The deck reads the same chains as the post
step, the last two complete rising and falling chains within 20 ns of the end against the two
before them. The deck measures a chain only where the previous chain's line delay, 20% up, ends
it before the data does, so no measure comes up empty, and it ends the point 0.2 ns after the
later of its two last chains, so the post step finds exactly those. The post step takes the cell delays from those last chains and refuses a point still
moving by over 0.6%. With the bias recovering at about 15 ns, a point read there sits up to about 1.5% short
of its settled delay, typically under 1%. A refused point leaves its curve short, and the figures
that need that curve (its code's reach, the gain ratio, the stage rise and fall, and any band
edge whose code it could hold) are left out with the reason.

| file | contents |
|---|---|
| line_segments.txt | one row a point, search point or edge check: kind, band, code, VC, clock frequency, transient number, start and stop |
| line_run_N.txt | the record of transient N |
| line_table.csv | cell delays, gain and drift of every point (written by the post step) |

## Failures met

**VC stepped within one transient left the bias slewing.** The first single-transient bench
altered VC, code and band between 20 ns segments of one run and fitted the settling of each.
After a step of 0.5 V or more the bias nodes slewed rather than settled (T band, code 0, 1.4 V
to 0.8 V: the cell delay still rose by 19 ps every 2.5 ns, 17 ns after the step), and the fit
refused 21 of the 32 points. Run at tt in build/line/line_tt0 (schematic, 456 s CPU). Fixed by a
transient of its own for every point, from its operating point.

**A settling fit could not stand in for waiting.** From the operating point the line's start
pulls vbp down by about 35 mV (2T band, code 2, VC 0.8 V, tt: 0.889 V at the operating point,
0.855 V at 10 ns, within 1 mV of 0.888 V again only at 60 ns), and the cell delay follows it,
from 552 ps at 14 ns to 605 ps at 65 ns. The early part of that recovery is not one exponential,
so fits of one or two exponentials over 12 to 35 ns put the settled delay anywhere from 2% under
to 5% over the value the line reaches at 65 ns, and in the 2T band the fit left 1 to 6 ps rms
(probe decks in build/line/probe and build/line/line_tt2, schematic, tt). The fit was dropped
for the settling steps described above.

**The rise and fall match was read on an unsettled line.** The swing bench timed the stages of
cell 3 15 ns after each of its own operating points, while the bias was still recovering from
the line's start, so the stages ran at another current than the settled line's. The line
bench's settled 2T points now carry the stage timing, and the rise_fall row reads it from
there.

**One slow point left several rows without a figure.** At ss the 2T band's code 1 point at
0.3 V still moved by 0.67% over its last two cycles at the 60 ns limit, so the post step refused
it, and with that curve short the gain ratio, the stage rise and fall and both 2T edges went
unprinted (build/line/line_A_ss, schematic). The limit is now 70 ns.

**The deck's settling test passed points that the post step refused.** At ff the deck ended the
2T points at code 0, 0.8 V and 1.15 V at 35 and 25 ns, because its two chains 5 ns apart
differed by under 0.4%, while the post step's last two chains still moved by 0.74% and 0.66%
(build/line/line_A_ff2, schematic). The deck compares one rising and one falling chain ending
about 5 and 10 ns before the point's end, and a delay passing through its turning point after
the line's start can look settled there. The deck now reads the post step's own chains (the last
two complete ones against the two before), so a point it ends on has already moved by under
0.4% by the post step's reading, against the post step's 0.6%.

**A measure that found nothing voided the whole run.** The first deck to read the post step's
chains walked forward from 20 ns before the point's end until a chain's crossings ran out, so
every settling step ended on a failed measure. The sign-off counts a failed measure as a run
that gave no value, and every row of the line bench went unmeasured at tt (build/line2/line_tt_first,
schematic), although the post step found every figure when run by hand on that folder. Running
each step 2.5 ns past the time it judged was not enough either, because at tt the 2T band's
code 0 point at 0.3 V lost a pulse at c5 just after 60 ns, with cells of about 1.15 ns against a
1.25 ns half period (build/line2/line_tt_second, schematic). The deck now measures only chains
that end before the data does, as described above.

## Results

The tt and ff figures come from the schematic with the search and the deck's new settling test,
run with `signoff sim signoff/quorum_taps.toml line --corner C` in build/line2/line_tt and
build/line2/line_ff, with the bias generator whose md5 is 3d82602901e3ae47cb43eba9c4c31fd8. The
ss column is the earlier run build/line/line_A_ss2 (schematic), made before the search, so its
2T edges were never searched. CPU is user plus system time of the whole run, on a host
shared with other simulations.

| figure | tt | ss | ff |
|---|---|---|---|
| t_fmax_mhz (T band top, code 3) | 783.7 | 609.7 | 1031.8 |
| swing at the T top check (%) | 101.4 at 792 MHz | 101.4 at 616 MHz | 101.1 at 1047 MHz |
| t_fmin_mhz (T band bottom, code 0) | 393.4 | 345.0 | 487.8 |
| swing at the T bottom check (%) | 100.8 at 397 MHz | 100.9 at 349 MHz | 99.3 at 493 MHz |
| swing at the 2T top check, code 3 (%) | 88.7 at 1374 MHz | 89.6 at 1082 MHz | 83.5 at 1820 MHz, 89.7 at 0.8 V |
| t2_fmax_mhz (2T band top, code 3) | 1211.7, searched at VC 1.175 V (90.2%) | not counted | not counted |
| swing at the 2T bottom check, code 0 (%) | 89.7 at 426 MHz | 89.2 at 438 MHz | 89.0 at 414 MHz, 86.3 at 0.8 V |
| t2_fmin_mhz (2T band bottom, code 0) | 453.2, searched at VC 0.4875 V (90.3%) | not counted | not counted |
| gain_ratio | 1.68 | 1.70 | 1.96 (2T band) |
| rise_fall_pct (worst code) | 49.4 (code 0) | 19.5 (code 3) | 79.1 (code 0) |
| cell_spread_ps (code 2) | 15.5 | 7.0 | 15.9 |
| tap_skew_ps | 7.3 | 4.3 | 8.9 |
| CPU (s) | 586 | 365 | 985 |

At tt both 2T checks at the outer ends fail by a little, and the search finds full swing a short
way in. On code 3 the swing passes 90% at 1.175 V and not at 1.25 V, and on code 0 at 0.4875 V
and not at 0.425 V, so the 2T band reaches from 453 to 1212 MHz with the line switching fully,
beyond the 546 and 800 MHz the band needs. The search cost six extra points and two extra checks
at tt.

At ff the middle points fail as well (89.7% on code 3 and 86.3% on code 0 at 0.8 V), so no search
runs and neither 2T edge has a figure. The two 2T points at code 0 that the old settling test
let go at 35 and 25 ns now run to 39 and 34 ns and settle within +0.35% and -0.20%, so the gain
ratio and the stage rise and fall are printed at ff.

## Swing bench

The swing bench (`benches/swing.spice`) shares the line bench's netlist and judges the 2T band's
node swing near the lock delay: a 550 ps cell at 800 MHz on code 3 and an 806 ps cell at 546 MHz
on code 0, the codes the control block picks there. Each point starts from its operating point at
the middle of the usable VC and trims VC in the same transient, moving it only once the delay has
settled to within 1% over 5 ns, and reads the worst swing of every stage node and tap of cells 1
to 5 over the last three cycles. Where VC rests at an end of the usable range the cell is as
close to its target as the code gets, and the swing there is printed with the cell it belongs
to. A trim that runs out of its 30 checks short of the target prints no swing.

| figure | tt | ss | ff |
|---|---|---|---|
| swing_800_pct | 90.7 at 543 ps (VC 0.3 V) | 89.6 at 554 ps (VC 0.37 V) | 92.5 at 512 ps (VC 0.3 V) |
| swing_546_pct | 86.0 at 809 ps (VC 0.61 V) | 86.2 at 805 ps (VC 0.58 V) | 80.4, line stopped after 30 checks |
| CPU (s) | 99 | 71 | 271 |

Runs build/line/swing_A_tt, swing_A_ss and swing_A_ff, schematic. At tt and ff code 3 cannot
make the cell longer than 543 and 512 ps, so swing_800 there belongs to that cell and not to
550 ps.

## Run time

The line bench took 11.5, 12.1 and 18.5 CPU-minutes at tt, ss and ff in the clean-clone CI run.
We tried two changes that bring it down without touching the points or the settling test. Neither
the line bench nor the swing bench keeps them (see the last paragraphs). The deck solves with KLU, and the
clock is a saturated sine (a tanh of a sine, 32 ps from 10 to 90%) instead of a
pulse. A pulse puts four breakpoints in every input cycle, where ngspice restarts at first order
with a tenth of the step, and a 25 ns point at 400 MHz now takes 520 time points instead of 670.
The sine starts each point so that its first rising edge comes at 0.32 ns, as the ramp's middle
did, and an edge check restarts it from the bottom of its swing 0.3 ns after the point's end, so
the check begins a quarter period later than before and runs that much longer.

We compared the two decks on the same netlists, each run from the earlier run's own deck with
only the bench body exchanged (schematic, build/budget/lt_tt and lt_ff against build/line2/line_tt
and line_ff, CPU on a host shared with other simulations).

| | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| CPU (s) | 586 | 353 | 985 | 973 |
| transients, time points | 38, 49.2k | 35, 33.5k | 32, 39.3k | 38, 44.2k |
| t_fmax_mhz | 783.7 | 783.5 | 1031.8 | 1031.9 |
| t_fmin_mhz | 393.4 | 393.9 | 487.8 | 487.8 |
| t2_fmax_mhz | 1211.7 at 1.175 V | 1213.2 at 1.175 V | no figure | 1283.5 at 0.8875 V |
| t2_fmin_mhz | 453.2 at 0.4875 V | no figure | no figure | 552.5 at 0.675 V |
| gain_ratio | 1.681 | 1.739 | 1.960 | 1.978 |
| cell_spread_ps | 15.5 | 13.2 | 15.9 | 10.1 |
| rise_fall_pct | 49.4 | 49.4 | 79.1 | 78.2 |
| tap_skew_ps | 7.3 | 7.5 | 8.9 | 7.3 |

Cell delays moved by 0.3% in the median and 1.3% at worst. The edge rows moved because both 2T
middle checks sit on the 90% line. At tt the code 0 check at 0.8 V read 90.02% before and 89.97%
after, at a frequency 0.33% higher because that point passed its settling test 5 ns earlier, so
no search ran and t2_fmin has no figure. Code 0 swings 89.7 to 90.3% everywhere from 0.3 to 0.8 V
at its own frequency, so the row stands or falls by a few hundredths of a percent. At ff the same
check at 661 MHz read 86.3% with the pulse, 87.8% with the pulse and KLU, 94.5% with the sine and
KLU and 0.1% (the line stopped) with the sine alone (build/budget/bkf_*), so the 2T band's long end
at ff is not a figure that any of these decks can be trusted to repeat. At ff the more frequent
passes ran six search points more, which is why its CPU hardly moved. Taking the search runs out
of both, the two changes save about 30% at tt and 29% at ff.

At ff each time point takes 13 to 15 Newton iterations, against 6 at tt (ngspice's rusage on one
code's four points), and neither abstol, rshunt, gmin, vntol nor reltol changed that. The chain
delays of a settling ff point jump by up to 20 ps from chain to chain (0.8% of the line), more
than the 0.4% step of the settling test, so at ff the test ends a point by chance as often as by
settling.

Two edge checks run with fewer than 50 points a cycle, because the deck fixes a point's step
before it knows the check's frequency. The 2T top check at 16 ps ran at 1372 MHz at tt (46 points
a cycle) and 1820 MHz at ff (34), and the 2T bottom check at 0.8 V at 40 ps ran at 588 and
661 MHz (43 and 38).

The swing bench takes the same two changes. On the netlists of build/cell/swing_A2_tt and
swing_A2_ff (schematic) it took 82 s against 119 s at tt and 210 s against 297 s at ff
(build/budget/sw_tt and sw_ff). swing_800 read 90.22% against 90.71% at tt at the same 543 ps
cell, and 92.39% against 92.51% at ff. swing_546 read 85.6% against 86.0% at tt after 18 trim
checks instead of 9, and at ff the 546 MHz trim ran out of its 30 checks with the line stopping
and starting again, so it prints no swing (87.9% at its end) where it printed 80.4% before. Both
546 MHz figures miss the row either way. The swing bench keeps its pulse deck, because swing_800
at ss sits half a point under the row and the new deck was not run at ss.

The line bench itself keeps the pulse clock and the default solver. On the present circuits the
KLU and sine deck lost two figures that the pulse deck printed: t2_fmin at tt (0.8 V check 89.95%,
build/budget/sig/line_tt, against 453.9 MHz in build/range/line_tt) and gain_ratio at ff, where
the 2T code 0 point at 0.3 V was refused by the settling test (build/budget/sig/line_ff, against
1.94 in build/range/line_ff). The ff chain noise is numerical. One ff point at a 50 ps step jumps
by up to 30 ps between chains, and at a 10 ps step it settles smoothly for 32 s of CPU against
30 s (build/budget/j50, j10).

### The fast corner

At ff the deck now steps its points at 20 ps and solves with KLU. The top checks there step at
16 ps in the T band and 10 ps in the 2T band, so they keep 50 points a cycle up to 1.25 and 2 GHz.
At tt and ss the deck runs exactly as before, with the default solver and 50, 40, 25 and 16 ps.
The solver must be picked before the first analysis, so the deck reads the corner from its supply
(`.csparam`) and sets `option klu` only above 1.85 V. The model bench's line curves take 20 ps
at ff too (`POINT_STEP` in `quorum_taps/blocks.py`).

We compared three ff runs on the same netlists (schematic, CPU on a host shared with a full
sign-off run). The baseline is the sign-off run of the same commit, copied to
build/budget/base/line_ff. The other two are build/budget/line_ff_noklu and line_ff_prop.

| | 50 ps, default solver | 20 ps, default solver | 20 ps, KLU |
|---|---|---|---|
| CPU (s) | 1757 | 1424 | 1123 |
| time points | 38.3k | 72.3k | 72.3k |
| CPU per time point (ms) | 45.8 | 19.7 | 15.5 |
| T band points ended at the first settling test | 9 of 16 | 15 of 16 | 15 of 16 |

At 20 ps a time point costs well under half as much, and most T band points end at 25 ns instead
of running on to 30 or 35 ns. The 20 ps runs also ran the 2T top search (three search points and
their checks, 10.4k time points), which the baseline did not, so like for like the saving is about
45%. The iteration counts do not depend on the host. On five of the segments
(build/budget/probe_ab_50p and probe_ab_sparse) the 50 ps deck took 58.6k Newton iterations over
5.5k time points (10.6 a point, 391 time points rejected) and the 20 ps deck 50.6k over 9.0k (5.6
a point, none rejected), although its 2T point ran 20 ns longer. Note that CPU time on this host
is only good to about a quarter: two model bench runs that wrote identical records took 1059 and
1311 s. KLU and the default solver gave the same figures to six digits at 20 ps. Run side by side
on five segments (build/budget/probe_ab_klu and probe_ab_sparse, 50.6k Newton iterations each),
KLU factored and solved in 16.5 s against 36.6 s, about a tenth of the run.

| figure | 50 ps | 20 ps |
|---|---|---|
| t_fmax_mhz | 1031.8 | 1035.8 |
| t_fmin_mhz | 357.0 | 359.1 |
| t2_fmax_mhz | no figure (89.70% at the VC 0.8 V check) | 1284.3, searched at VC 0.8875 V (90.30%) |
| t2_fmin_mhz | no figure (88.58% at the outer check) | no figure (88.65%) |
| gain_ratio | 1.941 | 1.911 |
| rise_fall_pct | 78.1 | 78.0 |
| cell_spread_ps | 10.2 | 14.2 |
| tap_skew_ps | 9.3 | 5.0 |

To see which of the two is nearer the answer, we ran five of the segments again at 10 ps
(build/budget/probe_ff_10p, with build/budget/probe_ff_20p repeating the 20 ps run exactly).

| segment | 10 ps | 20 ps | 50 ps |
|---|---|---|---|
| T band, code 0, VC 0.3 V (ps) | 555.6 | 557.0 | 560.3 |
| T band, code 3, VC 1.15 V (ps) | 221.6 | 222.0 | 224.9 |
| T band, code 3, VC 1.5 V (ps) | 191.9 | 192.2 | 192.9 |
| 2T band, code 3, VC 0.3 V (ps) | 412.9 | 413.3 | 405.1 |
| T band bottom check, swing (%) | 97.70 | 97.70 | 97.72 |
| T band top check, swing (%) | 101.38 | 101.27 | 101.15 |

The 20 ps cells lie within 0.3% of the 10 ps ones, and the 50 ps cells up to 1.5% long in the T
band. From these points t_fmax would be 1037.8 MHz at 10 ps and t_fmin 360.0 MHz, so the band
edges moved by less than the 50 ps deck's own error. The 2T point at code 3 and 0.3 V shows the
chance endings. At 50 ps it passed the settling test at 24.7 ns, 2% short, while at 20 and 10 ps
it runs on to 44.8 ns. The gain ratio moved by 1.5% and the cell spread by 4 ps, both within the
chain jumps of the 50 ps deck.

The one row that changed is t2_band_top at ff. The 2T check at code 3 and VC 0.8 V (1228 MHz)
read 91.05% at 10 ps against 89.70% at 16 ps, so the search ran and found full swing at
0.8875 V. That check sits on the 90% line, like the others of the 2T band listed above.
