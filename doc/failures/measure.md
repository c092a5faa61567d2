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
