# Measurement code failures

## Mean cell delay leaned towards one edge

The first `cell_delays` pooled every rising and falling delay into one mean. When the record
ended between a rising and a falling edge, one polarity had an extra sample, so the mean cell
delay moved towards it (by up to 1.5 ps on a synthetic line whose rise and fall delays differ by
10 to 15 ps). It showed in pytest (`test_cell_delays_rise_fall_and_both`). We now average the
rising mean and the falling mean, so each edge weighs half whatever the record length.

## Synthetic edges past the end of the record

The test waveform builder added a knot at the record's end after the last edge. An edge that
fell beyond the record made the knot times non-monotonic, and `numpy.interp` then returned
wrong values without an error. The line and cell-delay tests still passed on that data. We
dropped the end knots (`numpy.interp` holds the end levels anyway) and made the builder check
that its edges alternate and do not overlap.

## Lock reported through a stopped line

A record whose feedback edges and phases stopped at comparison 150, with up and up_wide stuck
high from there, still gave `locked = 1` and `lock_cycles = 21`, with power and spacing taken
from before the stop. `lock_point` only looked for flags inside the 100 comparisons of its hold
window, and a feedback edge that never came left no trace in the list of comparisons. A record
cut short by a failed run looked the same. The lock now has to last to the end of the record.
A gap of more than 1.5 compare periods between feedback edges, or between the last one and the
end of the record, counts against it, and so does any window flag after its start. The post is
given the deck's stop time (`--stop 400n`) and fails on a record that ends earlier.

## Missing points in the line sweep

With `line_t_3.txt` to `line_t_9.txt` deleted, the line post still printed every figure and took
the gain ratio across a 0.7 V gap. It read whatever files were in the folder. The line bench
now lists its runs in `line_grid.txt` (one row `band point vc fin` per run), and the post
requires that file, every file it lists, no file it does not list, and the bench's own grid:
VC from 0.3 V in 0.1 V steps, with the last point at exactly VDD. The VC and input frequency
read from each file must agree with its row.

## A turning gain hid the band figures

At the slow corner the 2T-band delay rises from 670.8 ps at VC = 0.3 V to 671.2 ps at 0.4 V
before it falls, so the gain changes sign. `gain_ratio` raised on that, and the post stopped
before it printed any band figure. Because signoff voids every figure of a run whose post exits
non-zero (we checked this on a one-resistor probe configuration), the post now leaves out only
the figure it cannot compute, gives the reason on stderr and exits 0. The `gain_ratio` row then
fails as not measured while the band rows are judged. On the ss line run (`signoff sim ... line
--corner ss`, schematic, with `line_grid.txt` written by hand because the deck did not write it
yet) this gives `t_fmax_mhz = 451.3`, `t_fmin_mhz = 353.4`, `t2_fmax_mhz = 766.8`,
`t2_fmin_mhz = 595.9` and `t_gain_ratio = 4.89`, with no `gain_ratio`.

In the same run the period of tap c0 is up to 0.7% longer than the input period in the 2T band
at low VC (1864 ps against 1852 ps at 0.3 V), so the line is still settling in the written
window there. The post only uses the input frequency to catch a file from the wrong band, with
a 2% tolerance.

## Guards that no test held

Four guarded lines could be removed with every test still passing: the interior points of the
delay curve in `band_reach` and `delay_range`, the half-period margin in front of each
comparison when looking for window flags, the missing-edge check in the tap chains, and the
filter that starts the lock-time count at the first compared edge. Each now has a test that
fails without it (a curve that peaks inside the range, a flag 0.3 ns before a comparison, a
dropped tap pulse and a feedback edge before the first comparison). We checked each by removing
the line in a scratch copy.

A tap with swapped polarity used to give a cell delay half a period too long, and a test
accepted it. A cell that still swings fully cannot reach half an input period, so
`cell_delays` now refuses any tap that lags the one before it by that much.

## Post steps wrote bytecode into the checkout

The post steps ran `python3 -m ...` from the project's root, which can leave `__pycache__` in
`quorum_taps/`. They now run `python3 -B`.

## Ripple jitter from an unlocked start

The loop bench's ripple run starts from the acquisition's final VC, whether or not the loop
locked there. In the tt run (`signoff sim ... loop --corner tt`, schematic) the acquisition
missed the 100-comparison hold by three comparisons, VC drifted from 1.005 V to 0.957 V during
the ripple run, and the phases settled from 1180 ps to 1250 ps periods over their first ten
edges, so the fitted edge deviation was 40 to 73 ps for reasons other than ripple. The post
now prints `ripple_jitter_pp_ps` only after a locked acquisition, and says why on stderr
otherwise. The ripple run has since become a window at the end of the acquisition's own
transient, which starts in lock (loop failure notes).

## Lock criterion set by the test's flag, not by 25 ps

With the loop post's limit changed to 12.5 or 30 ps, or its hold to 50 comparisons, every test
still passed. The locking test placed a window flag a few comparisons after the error came
inside 25 ps, so the flag alone set the expected lock point. The loop tests now include a
settle with no flag that reads -28 ps at comparison 29 and -14 ps at comparison 31, so only a
25 ps limit gives a lock point of 30, and records that hold 99 and 100 comparisons inside the
limit after it (no lock and lock).

## A lock at the wrong multiple read as locked

The post printed the harmonic sample in lock but never judged it, and the test expected it high
for lock_t, which runs in the T band, where a true lock samples c2 low against c0. A loop that
settled at D = T in the 2T band printed `locked = 1`. The post now takes the band
(`--band t` or `--band 2t`), refuses a record whose reference period is not 1 or 2 input periods
as that band says, and counts a lock only when the sample holds the band's level (low in the T
band, high in the 2T band) from the lock point to the end. Otherwise it prints `locked = 0` and
says on stderr whether the sample read the other level or changed.

## Phase error of a lag over half a compare period

Each feedback edge was paired with the nearest reference edge, so a lag of 1.3 ns at the 2T
band's 2.5 ns compare period read as a lead of 1.2 ns. Edges now pair in arrival order from the
detector's first comparison. Both detector outputs pulse in every comparison (the lagging one
for the reset pulse), so the first up pulse names that comparison's reference edge and the
first dn pulse its feedback edge (`first_comparison`). An error beyond half a compare period is
refused, because from there a lost edge and a long lag cannot be told apart. Tests read a
start error of 0.45 of the compare period with both signs, and refuse 0.52 and 0.6 of it and a
lost feedback edge. The lock plot and the model-agreement post pair the same way.

## Ripple window that could include the acquisition

The ripple window's start defaulted to 0, so only the configuration kept the acquisition out of
the supply-jitter figure. `--ripple-from` is now required with the loop bench and must not come
before `--stop`, the end of the judged acquisition.

## More guards that no test held

A second set of one-line changes to a scratch copy of the measurement code left the tests
passing for, among others, the one-edge-per-phase check in the spacing figure, the
time-backwards check in the wrdata reader, the trace shape and length checks, the strictly
rising VC grid, the 1.5-period gap and record-end margins of the lock point, the record's
last-20-cycle input duty, and the 1.5-period ph0 check in lock. Each now has a test just inside
and just outside its limit where it has one, and a garbled input that must fail (for example
`wrdata_time_backwards.txt`, whose time steps back by 0.1 fs, against `wrdata_time_repeated.txt`,
whose repeated time point is accepted).

The garbled wrdata tests only asked for some error, so a file refused for the wrong reason still
passed. Each case now has to give its own message, and `wrdata_inf.txt` and a pair of duplicate
columns that disagree joined them. The other limits that had a test on one side only now have
one on each side: a tap lag of 0.49 and 0.51 of a period, VC grid ends 0.9 and 1.1 mV short of
the range, 10 and 9 edges for the edge jitter and a step of 1.45 and 1.55 periods, a flag ending
0.9 and 1.1 ns before a comparison, a reference period 0.08 and 0.12 input periods off its band,
a record 0.5 and 2 ppm short of its stop time, and ph0 ending 1.4 and 1.6 periods before the end
of the lock run (1.39 and 1.61 in the ripple run). Applied to a scratch copy, each of the changes named in this
note (the limit at 12.5 or 30 ps, a hold of 50, the harmonic sample left unjudged, nearest-edge
pairing, a ripple window from 0) and each of these limits moved past its tested case now fails
at least one test.

We then swept the wrdata reader, the measurements and the loop post with every comparison moved
to its neighbour (`<` to `<=`, `==` to `!=` and so on) and every constant moved by one or by 20%,
353 changes in all. 90 survived the tests as they stood during the sweep. The new tests for them
cover a glitch on c0 just after the first judged edge, a first pulse that dies after c0,
gain_ratio with one and with two points in its range, a spacing window of a single cycle,
overshoot from two comparisons, duty from exactly the cycles asked for, a runt window flag at
0.55 and 0.45 of VDD, the f, p and m suffixes of the stop time, and a supply current that creeps
over the lock so that the power shows its window. 69 changes still pass. Of those, 45 flip a
comparison between two times, voltages or signs that are never exactly equal in a record. Most
of the rest give the same answer on any record (the period taken from ph1 instead of ph0, an
exit code of 2 instead of 1) or move a level by 1 pV, the record's end by one sample, or a
window by one whole cycle of a periodic test signal. The harmonic sample judged at 0.6 of VDD,
the tap glitch limit at 0.6 of a period and a lock span that needs three ph0 edges instead of
two also pass, because no test record comes near them.

## A right start refused as a lost pairing

With D at VDD below T in the 2T band, the start from the feedback side pairs the first feedback
edge with the second tap0 edge after it, so the first errors read the feedback edge first by T
to about 1.45 T. At ff that was -1503 ps against a 2502 ps compare period (loop bench, ff,
build/startup/loop_ff4), and the post refused the record as a lost pairing. A feedback-first
error may now reach a whole compare period until the error first comes inside half a period.
A reference-first error beyond half a period, and any error beyond half a period after that
point, is still refused. The tests read feedback-first starts of 0.6 and 0.98 of the period,
and refuse 1.02 of it, reference-first starts of 0.52 and 0.6, and -0.6 after a comparison at
-0.3.
