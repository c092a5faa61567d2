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
