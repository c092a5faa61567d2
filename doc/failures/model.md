# model: failures met on the way

## A failed settling fit taken for a stopped line

The model bench at tt on the schematic blocks (`build/model/tt1`) dropped the 546 MHz point at
0.8 V because its settling fit left 2.6 ps rms, and then treated the curve as ending where the line
stopped. A point whose fit fails is now kept apart from a point where the line does not switch,
and only the second ends a curve at the stop point.

## Lag fitted from a start that had not settled

The same run stepped VC from 0.7 V to 0.6 V after 70 ns at 0.7 V and fitted the response from the
settled delay at 0.7 V (493.5 ps). The line was still at 489.5 ps when VC moved, so the fit read the
rest of the settling as lag and gave 37 ns in the 2T band (28 ns in the T band). The step now runs
at the end of a point's own run, and the fit takes off what is left of that point's settling, with
both ends known from their own operating points.

## Margin search run into the stopped region

At 800 MHz on code 3 the curve flattens below 0.6 V (506 ps, against 515 ps at 0.3 V), so a margin
of a quarter of the start error past lock (536 ps) is never reached. The search took all eight
points down to 0.3 V, 356 CPU seconds for that curve alone (`build/model/tt1`). The margin search
now moves at most two grid steps at a time and ends once a step adds less than a fifth of the
delay that a step adds across lock. The model holds the delay below such a flattened curve.

## VC staircase with a joint fit of curve and lag

To save the operating point of every point, we stepped VC down in one run, 15 ns a level, and
fitted the cell delay at each level together with a one-pole lag (`build/model/tt2`, tt, 400 MHz,
code 1). Many pairs of curve and lag fitted the record to within 1 ps rms, from a 23 ns lag with
400 ps at 1.4 V to a 40 ns lag with 425 ps, against 371.5 ps from that point's own operating point.
A two-pole fit was no better conditioned. The levels would need several lag times each to pin the
curve, which costs more than the operating points, so every point again runs from its own
operating point.

## Settling fit too strict at the fast corner

The first ff table run (`build/model/table_ff_t`, present cell) stopped after 19 CPU-minutes on
the 2T band's code-0 point at 0.9 V, whose settling fit left 2.4 ps rms against a 2 ps limit. At ff
alternate edges still differ by up to 4 ps after the averaging. The limit is now 4 ps, a table
point between the ends whose fit fails is left to the interpolation, and the T-band rows of that
run were rebuilt from its point records with the bench's own fits.

## Agreement run at the bottom of VC

On the present cell the control block's code for 440 MHz (code 1) put the lock at VC 0.41 V, where the
curve is nearly flat. The transistor loop crept from -316 ps to -45 ps in 300 ns and never came
within 25 ps (`build/model/agree_tt3`, 727 CPU seconds). The bench now takes the code as an
option, and the configuration runs 520 MHz on code 1, with lock at 0.87 V at tt.

## Typed-in tables of the present cell with the earlier pump

Cause: with the tt tables of the present cell typed in and the earlier pump (40 uA in the 2T band,
0.51 pF), the control block's bench lost most of its 2T cases at tt (41 failed checks,
build/logic2/run1). At 800 MHz on code 1 the first start ran past lock by more than 7% of the cell
and into the VC range where the tt line stops at 800 MHz (0.856 of the half period), lost its
pairing and stuck at +225 ps with VC at 1.7 V, where the up current gives out. The model bench saw
the same loop as 12.3% overshoot at 800 MHz (build/logic2/model_tt).

Fix: the pump now gives 20 uA in the 2T band and the loop capacitor is 0.64 pF (circuits/cp.spice,
circuits/dll.spice), and the typed-in pump and capacitor come from the blocks deck on that pump.
The 2T overshoot at 800 MHz fell to 0.5% at tt (build/logic2/model_tt3), and the bench passes
(build/logic2/run4).

## Table run stopped by a port change

Cause: the bias generator gained a band pin while the table mode ran at tt, and the 2T decks that
read the new line against the run's older cells stopped on "Too many parameters for subcircuit
type biasgen" (build/logic2/table_tt). The table mode reads the line from the tree but the cells
from its model run.

Fix: a new model run at each corner first, then the table mode on its cells
(build/logic2/model_tt2 and table_tt2).

## No agreement figure after the detector's drive change

After the detector's complement path went to four inverters (9a4bbff), the agree bench gave no
figure at any corner in the signoff run of 1467710: the transistor loop was not within 25 ps for
30 comparisons by 1.5 times the model's settling (229, 232 and 188 ns at tt, ss and ff). At tt and
ss the error came down from -307 ps as before, then stayed at -30 to -40 ps for about 50 ns and
closed in only slowly (-7 ps at 214 ns at tt, -28 ps at 225 ns at ss). The same bench on the
previous detector gave 5.26% at tt and 25.5% at ss (signoff run of 2b49654). The blocks deck of
the new run reads the up window flag at 59, 148 and 45 ps at tt, ss and ff against 52, 88 and
37 ps for dn, so the two flags no longer agree, and at ss the up flag is far wider than the
window of 60 ps that the design asks. Whether the flags, through the fast freeze, or the
detector's new edges hold the loop back is not found yet. The 2T loop bench still locks at tt and
ss on the new detector (133 and 177 cycles).
