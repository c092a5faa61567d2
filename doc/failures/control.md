# Control block

## A software restart after lock_fail skipped the search

Cause: in the range search's register block the clear that ends an acquisition (ACQUIRE to STOP
without a timeout) was tested before the restart bit. A restart written during ACQUIRE took that
branch, which drops only an unpaired reading, so the rejected positions and the stopped search
survived it and most software retries after `lock_fail` went straight back to the stopped code.

Fix: the restart bit is tested first and clears the search in every state. The case
restart_clears_search stops the search at T0 (250 MHz), writes a restart during ACQUIRE and needs
the RANGE register cleared and a comparator reading at the next timeout. With the old order on a
copy of the RTL both checks fail (logic bench, model figures,
build/logic/mut/restart_under_clear/run).

## A wrong D reading repeated itself through slip restarts

Cause: with the reading forced wrong at 1.35 T from VDD (2T band, 800 MHz), the reference started
one period late, the loop asked for more delay until the line stopped carrying edges, and the
detector raised `slip` within about 6 system cycles. A slip restart did not ask for the other
reading, so every start repeated the same wrong pairing, and the lock timeout, which does ask for
it, never came. With that rule removed on a copy of the RTL, start_2t_1p35_wrong made 82 starts
in 30 us without a lock (logic bench, model figures, build/logic/mut/slip_same_reading/run).

Fix: a slip before lock asks for the other reading like a lock timeout (`other_reading` in
`dll_ctrl.sv`). A slip after lock does not, since the pairing was right at lock. Both wrong-reading
cases then relock at 2T after one restart at all 8 release phases (build/logic/run8).

## The range search could not confirm a reading where the other D reading pairs wrongly

Cause: a code step needs two agreeing comparator readings from successive timeouts, and a restart
for any cause other than a timeout dropped an unpaired reading. The start after a timeout takes
the other D reading. Where that reading pairs wrongly, it either settles at D = T and ends in a
harmonic restart, which dropped the first reading, or times out with the opposite reading, so
successive readings alternated. At ff, 800 MHz and 2T3 (too fast) the loop cycled through 21
starts in 6000 cycles without a step (logic bench, model figures, case range_800_ff, run by itself
in build/logic/dev800ff with its trace in build/logic/trace800ff).

Fix: the block keeps one unpaired reading for each D reading, pairs a reading only with the
previous one on the same D reading, and keeps both through a restart that asks for the other
reading. range_800_ff then steps to 2T2 and locks after 1269 cycles, and the new case
range_steps_past_the_other_reading (480 MHz, band override at 2T, tt figures) steps from 2T2 to
2T0 (build/logic/run6). With either half of the fix undone on a copy of the RTL the new case fails
(build/logic/mut/one_pending/run, build/logic/mut/other_restart_drops/run). A step in the T band,
where the reading has no effect, now takes three timeouts instead of two.

## The range search steps the wrong way when the line at VDD is longer than the band's multiple

Cause: at ss and 546 MHz the count picks the T band, where the line at VDD is already longer than
T = 1.83 ns at every code it starts from (2.07 ns at T3, the previous table's start, and 2.13 ns at
T2, the present one's). The feedback-side start pairs the first feedback edge with the first tap0
edge after it, so the detector asks for more delay, VC falls to 0 V, the timeouts read `vc_low`
(error -1054 ps at T3), and the search steps down to T0 instead of up to 2T0, where the model's
edge_code locks at 1.07 V. At T0 the line ends 38 ps short of 2T with both flags quiet, the
harmonic check restarts it about every 165 cycles, and with the timeout never reached `lock_fail`
never rises (logic bench, model figures, case range_546_ss, build/logic/run8, and with the previous
table run by itself in build/logic/dev546 with its trace in build/logic/trace546).

Fix: the control block can tell the two states apart after all, through the harmonic sample.
A T-band start from a line shorter than T never takes the line past 1.25 T, and beyond that the
sample reads high, while a line too fast for the code reads low at the bottom of VC. In the T band
a high sample therefore turns the timeout's reading into `vc_high`, and a harmonic restart during
ACQUIRE is taken as the same reading, because a line that settles at 2T with quiet flags never
reaches the timeout. The start-up circuit stays as it is. On the present cell no T-band code at ss
is longer than T at VDD any more (304 ps a cell at T2), so range_546_ss now locks at T2, and two
cases stretch the ss figures' T2 to 1.15 T at VDD at 546 MHz instead: range_long_line_timeout
and range_long_line_harmonic both step to T3 and lock (build/logic2/run4). With the RTL before the
fix the first ends at T1 and the second never locks (build/logic2/mut_norule), and each half of
the rule is needed by one of them (build/logic2/mut_no_sense_harm, mut_no_harm_step).
