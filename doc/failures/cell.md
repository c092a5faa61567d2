# Delay cell: failures met during design

The cell has two current-starved inverter stages in each branch and cross-coupled inverters on
the mid and output nodes, each pair supplied from its own starving pair. The notes below come
from the chain sweep (ideal bias from diodes of the starving devices' own size, the project's tap
loads: next cell, one pmux, one d2s, 2 fF), the swing bench and the line bench, all on the
schematic.

## Keepers

**Keepers stronger than their inverters latch the line.** With the keeper pairs at 1.5 times the
main leg (keepers 0.63/0.15, stage 1 inverters 0.84/1.68, stage 2 1.26/2.52), a keeper holds its
node against the inverter for as long as the input stays, so a cell switches only when the
transient of its rails wins. At 800 MHz the chain ran only above 47 uA (510 ps a cell, 93% mid
swing), and at 546 MHz it ran at no current from 18 to 31 uA, so the 2T band's long end could not
be reached at any period (tt, chain sweep, build/cell/clk_k15_fine_tt and clk_k15_546_tt). Fixed
by keeper pairs below the main leg. At 0.8 times, with the smaller stage 2 inverters below, the
line runs at 546 MHz down to about 15 uA (build/cell/A2x_546_tt).

**The drive buffer hid the cell.** The chain sweep first drove the front dummy from a clkbuf_4
and an inv_2. Their crossings put about 70 ps of duty error on the front dummy, the cells grew it
by a factor of two to four each (a short pulse leaves the next edge less to swing, so it arrives
early and the pulse shortens again), and the line died at 430 to 470 ps whatever the keepers
(tt, build/cell/dump36_k050_tt). The sweep now drives the line through clkin from a 50 ohm
source, as the line bench does, which moved the limit of the same cell from 465 to 498 ps.

## Mid node

**The mid node limited every sizing.** With stage 2 inverters 1.26/2.52 the stage 2 gates are
most of the mid node, stage 1 takes about 65% of the cell delay, and the mid node's rising edge
(through the stage 1 pfet, whose rail sags to about 1.15 V) is the slowest ramp in the cell. At
800 MHz the mid swing fell below 90% at 475 to 500 ps for keeper pairs from 0.42 to 1.0 times
(tt, build/cell/clk_k042_tt, clk_p252_tt, clk_k08_tt). Widening the stage 1 pfet from 1.68 to
2.52 bought 10 to 30 ps. Fixed by smaller stage 2 inverters. The 90% limits at 800 MHz (tt,
keeper pairs 0.8 times) move as follows:

| stage 2 inverters | 90% swing at 800 MHz up to | limited by | run |
|---|---|---|---|
| 1.26/2.52 | 499 ps | mid node | build/cell/clk_k08_tt |
| 0.84/1.68 | 550 ps | mid node | build/cell/clk_k08_s2small_tt |
| 0.63/1.26 | 607 ps | mid node | build/cell/clk_k08_s2063_tt |
| 0.52/1.04 | 610 ps | both | build/cell/clk_k08_s2052_tt |
| 0.42/0.84 | 545 ps | output node | build/cell/clk_k08_s2042_tt |

## T band short end

**Smaller stage 2 inverters slow the fully-on cell.** The stage 2 inverters that free the mid
node also drive the tap load, so the fully-on T-band cell at ss went from 238 ps (stage 2
0.84/1.68) to 252 ps (0.74/1.48) and 288 ps (0.63/1.26), while the 90% swing limit at 800 MHz,
ss, rose from about 515 to 535 and 565 ps (chain sweep, keeper pairs 0.8 times, output keepers
0.42/0.15, build/cell/B1_ss, B2_ss, A_ss). With the keepers on, the 0.63/1.26 cell at ss takes
351 ps in the T band at 59 uA of main-leg current, so 630 MHz (317 ps) is out of reach and 574 MHz
(348 ps) is reached only near the top of the bias. We kept 0.63/1.26, because the 2T band's swing
comes first, so t_band_top at ss stays short of its 630 MHz aim.

**Switching the keepers off in the T band lost the swing at low current.** With the keeper legs
off in the T band (modelled in the chain sweep by taking their starving gates to the rails), the
0.63/1.26 cell at ss took 327 ps at 59 uA instead of 351 ps, and 275 ps fully on. But below about
20 uA the mid and output nodes stopped swinging fully at 574 MHz (75% and 54% at 18 uA for stage 2
0.84/1.68), which is the drift of both mid nodes that the keepers were first added for, and the
T-band delay hardly followed the current (360 to 327 ps from 30 to 59 uA). Not taken, the keepers
stay on in both bands (build/cell/A_Tkoff_ss, B1_ss, B2_ss).

## Keeper mismatch

**Minimum-size keepers move each crossing by about 5 ps a cell.** The chain sweep's mismatch run
draws a threshold offset for every keeper of every cell from the kit's matching constants
(3.356 mV um for the nfet, 5.856 mV um for the pfet, over the square root of the gate area) and
applies it as a gate offset, 16 samples at 800 MHz. With keeper pairs at 0.8 times, 0.63/0.15
keepers on the mid nodes and 0.42/0.15 on the outputs, a 528 ps cell (27 uA, tt) moved its rising
crossing by 4.7 ps rms a cell and its falling crossing by 4.4 ps, worst 11.8 ps, and a cell's rise
minus fall by 8.0 ps rms (build/cell/mm_A_tt), against the 0.5 ps keeper line of the spacing
budget. At ss (543 ps) the figures were 4.3 and 4.1 ps and at ff (504 ps) 5.4 and 4.8 ps, with
7.5 and 8.0 ps rise minus fall (build/cell/mm_A_ss, mm_A_ff). With offsets on the mid-node keepers alone the figures were 4.1 and 4.2 ps
(build/cell/mm_midonly_tt), so the output keepers add little. With keeper pairs at 0.5 times the
same keepers gave 2.8 and 2.5 ps at a 468 ps cell
(build/cell/mm_k05_tt), but the 90% swing limit at 800 MHz fell from about 545 to 500 ps. Keepers
of four times the area (1.26/0.3 on the mid nodes, 0.84/0.3 on the outputs) at 0.8 times latched,
and the line did not switch at 27 or 36 uA (build/cell/mm_big_tt). No keeper size meets the swing
rows and the keeper line together, so the spacing row carries the keepers' share.

## Stage rise and fall

**rise_fall stays near 20 to 29%.** On the candidate (swing bench, cell 3 at 400 MHz, 2T band)
the worst stage mismatch was 27.8% at tt (code 0, VC 0.3 V) and 28.7% at ss (code 1). At tt the
two first stages of one cell disagree with each other: midn rose in 398 ps and fell in 301 ps,
while midp took 325 and 322 ps from the complementary input. In a symmetric cell that can only
come from the inputs, so a good part of the figure is the asymmetry between the p and n taps of
the line (a d2s input, two mux inputs and the flop on each side), not the cell's own devices. At
ss the rising edges are the fast ones at mid and high VC (178 against 217 ps at VC 1.31 V),
which follows the bias: at ss the vbn copy gives the n starving devices about 9% less current
than the p side near the top of VC (bias sweep, build/cell/bias_trial7_ss). The earlier cells
missed by as much (43% at tt for the first cell, 23% and 31% for two of the redesigns in "Delay
line: failures met during design", section "Range and swing at 800 MHz"), and the chain study saw
20 to 80% whatever the pfet to nfet ratio, so the row is left to the crossings, which the spacing
rows judge. The swing bench as edited later no longer prints the figure, so there is none at ff.

## Swing at 546 MHz

**The 806 ps point at 546 MHz stays short of full swing.** On the swing bench the candidate
(keeper pairs 0.8 times, stage 2 0.63/1.26) swung 86.0% at tt (809 ps) and 86.2% at ss (805 ps)
against 90%, and at ff the line stopped switching before the search reached 806 ps (80.4% at the
last check). At 800 MHz it swung 90.7% at tt (543 ps, the longest cell of code 3), 89.6% at ss
(554 ps) and 92.5% at ff (512 ps, code 3 at VC 0.3 V) (build/cell/swing_A2_tt, swing_A2_ss,
swing_A2_ff). In the chain sweep the mid node is again the
limit at 546 MHz (at 800 ps, tt: 85.9% mid against 93.1% output, build/cell/A2x_546_tt). Three
further sizings were tried:

| attempt | 90% limit, 800 MHz, tt | 90% limit, 546 MHz, tt | 90% limit, 800 MHz, ss | run |
|---|---|---|---|---|
| candidate | about 555 ps | about 760 ps | not run | build/cell/chain_final_tt, A2x_546_tt |
| mid keeper pairs 0.9x, mid keepers 0.52/0.15, stage 2 n 0.52 | about 580 ps | about 800 ps | about 533 ps, outputs limit | build/cell/F_tt, F_ss |
| mid keeper pairs 0.9x, mid keepers 0.52/0.15 | about 565 ps | about 775 ps | about 543 ps | build/cell/G_tt, G_ss |
| stage 2 at 4 times stage 1 | about 570 ps | about 775 ps | not run | build/cell/H4_tt |

The second gained most at tt but lost the output swing at ss. The third gave 89.96% at ss and
92.8% at tt on the swing bench, 0.4 and 2.1 points above the candidate but at cells 10 and 24 ps
shorter (build/cell/swing_G_ss, swing_G_tt), with smaller keepers that move the crossings more,
so the candidate stays. Stage 2 at four times balanced the two nodes and gained 15 to 20 ps at tt,
but between its 766 and 833 ps points it swings only about 88% near 806 ps. The
546 MHz point needs roughly 5% more swing than any of these give.

**At ff the long end is lost below about 16 uA.** At every corner the swing at 546 MHz collapses
once the stage current falls below about 15 to 16 uA (tt 86.6% and ff 80.9% at 14.8 uA, chain sweep,
build/cell/chain_final_tt and chain_final_ff). At ff the cell is still short of 733 ps there, so
its 90% limit at 546 MHz is about 710 ps and the 2T band's long end is not reached with full swing
at ff. Keeper pairs at 0.65 times made it worse (about 610 ps, build/cell/J_k065_ff), and keeper
legs at twice the length with the same W/L latched at 800 MHz up to 32 uA (build/cell/J_longkeep_ff).
A low-threshold stage 1 pfet (pfet_01v8_lvt 1.26/0.35 or 1.68/0.35 in place of 2.52/0.15), meant to
stop the stage 1 rail sagging to about 1.06 V, made the cell faster at a given current but not
better at a given delay: at 546 MHz, tt, the 90% limit fell to about 710 and 665 ps, and the
fully-on cell went from 201 to 223 ps (build/cell/K_lvt126_tt, K_lvt168_tt).

## Bias generator

**Shorter diodes raised the bias current past its limit.** The starving devices went from
L 0.7 (p) and 0.5 (n) to 0.35 and 0.25 for the T band's short end, and the bias diodes followed
them. With the shorter diodes the branches gained headroom and the cell current rose by 35 to 45%
at the same VC, and with the cells at twice the diode width the supply reached 189 uA at ff
against 170 uA (bias sweep, build/cell/bias_trial3_ff). The stacked branch went from 8.6/0.5 over
4.4/0.5 to 5.2/0.5 over 2.7/0.5 and the floor and body-driven branches were narrowed, which gives
115, 89 and 159 uA (biasgen bench 114.1, 87.6 and 158.7 uA, build/cell/biasgen_A_tt, _ss, _ff).

**A narrow vbn diode broke the n to p balance.** Copying vbp into a 0.5 um vbn diode to save
current left the n starving devices at about half the p current (12.6 against 23.0 uA at code 0,
VC 0.3 V, tt, build/cell/bias_trial2_tt), because the narrow device's threshold differs from the
2 um starving devices'. With XMD3 at 1/0.25 and XMD2 at 1.6/0.35, whose larger drain voltage makes
up the missing width, n and p agree within about 7% at tt (build/cell/bias_trial3_tt). Near the
top of VC at ss the n side still runs about 9% low.

**The bias settles more slowly.** With the cells at twice the diode width the stage currents
need 55 to 75 ns to settle within 0.2% after a 0.1 V step (bias_settle_ns, biasgen bench), up
from 28 to 52 ns.

## Bias generator low end at ff

**A lower floor did not bring the T band's bottom under 400 MHz at ff.** With the redesigned cell
the longest T-band cell at ff (code 0, VC 0.3 V, 400 MHz) is about 410 ps, which puts the band's
bottom near 487 MHz (line bench, build/line/line_A_ff2, schematic). We tried to lower only the
current at the bottom of VC. The p-well of XMB1 was fed from the VC copy through an lvt diode
(XMB6) in place of XRB1, so that it sits near 0 V at VC 0.3 V and still reaches its ceiling at
high VC, and XMF1 was narrowed while XMB1 was widened to keep the current at the ceiling.

The first version cut the code 0 stage current at VC 0.3 V, ff, from 17.8 to 14.1 uA and left it
within 3% from VC 0.9 V up at every corner (DC sweep, build/bias/sweep, schematic). The line's
T-band bottom check then ran at 421.9 MHz (build/bias/line_c1_ff, from the deck's segment record), because the
cell lengthened by only about 16% for a 21% cut in current. The settling after a VC step grew
from 54.6 to 60.8 ns at ff, -40 C and from 75.4 to 79.1 ns at tt, 125 C (build/bias/biasgen_c1_ff,
biasgen_c1_tt), since the steeper low end makes the low steps larger and the p-well is not yet at
its ceiling near VC 0.8 V at tt.

The second version removed XMF1 and left the whole floor to XMB1 (12.2 uA at VC 0.3 V, ff). The
T-band bottom check moved to 354.7 MHz at ff (build/bias/line_c2_ff, segment record), but at tt the
line then stopped passing edges at 800 MHz at code 3 near VC 0.55 V (swing bench,
build/bias/swing_c2_tt) and in the 2T band at code 0, VC 0.3 V (build/bias/line_c2_tt). The
settling grew to 80.1 ns at ff, 125 C (build/bias/biasgen_c2_ff).

Both floor devices share vbf, so the current at high VC fixes the low-VC current to within the
body effect's range at the ceiling (about 2.3 to 1 at ff in the DC sweep), and near 12 uA the line already
stops at 800 MHz. The bias generator was left as it was, and the T band's bottom at ff
needs a longer cell at a given current rather than a lower floor.

## T band long end at ff

**A weaker code 0 for both bands stopped the 2T line first.** The T band runs the cells with their
auxiliary legs on, at twice the 2T band's current for the same bias, and one code 0 served both
bands. We widened the code 0 leg of the summing diode (XMD1C) from 0.58 um to 1.1, 1.5 and 2.0 um.
At ff, VC 0.3 V the stage 1 current at code 0 fell from 17.8/15.4 uA (n/p) to 16.4/13.9,
15.5/13.0 and 14.5/12.0 uA, and the T-band cell went from 406 ps to 424, 439 and 462 ps. Over the
same steps the 2T line at VC 0.3 V lost edges at 400 MHz from 1.5 um on and stopped in cell 1 at
2.0 um, which leaves the whole line bench without figures. The T band's bottom needs about 526 ps
for 380 MHz, so no width served both bands (reduced copies of the line deck, build/range/ln_old_ff,
ln_w1p1_ff, ln_w1p5_ff, ln_w2p0_ff, schematic). The fix needs the band on the bias generator.

**A T-band leg on the code 0 diode was taken instead.** The bias generator now takes the band. In
the T band at code 0 an extra diode leg (XMD1D, lvt 2.2/0.35, behind switches on band and rng0)
brings the cell current to about 0.45 of code 2 (DC sweep, build/range/sw_newT_*). The 2T band and
codes 1 to 3 are unchanged. On the line bench (schematic, build/range/line_tt, line_ss, line_ff) the
T band now ends at 293.7, 257.4 and 357.0 MHz (tt/ss/ff), with a 560 ps cell at ff, code 0,
VC 0.3 V. The other line rows held, with t_band_top at 783.7/609.7/1031.8 MHz and gain_ratio at
1.63/1.61/1.94. By the line table the 400 MHz lock at ss now sits near VC 1.26 V on code 0, the top
of the comparator window, so ss takes code 1 there (about 0.49 V).

Note that at this low current a point can pass the bench's settling test while its delay still
creeps. The same netlist read 539 ps instead of 560 ps in a copy of the deck
(build/range/ln_full_t2p2_ff). The bias lag at the ff lock point (T band, 400 MHz, VC 0.4 to
0.5 V) is 11.0 ns as one pole (build/range/lag_new_t_c0_ff), against 11.9 to 12.3 ns in the 2T
band at code 1 (build/range/lag_new_2t_c1_ff, lag_old_2t_c1_ff).

**The bias's n to p split does not give the 2T band's long end at ff.** At ff the 2T outer check
(code 0, VC 0.3 V, 415 MHz) fails at 88.6%, because every mid node tops out at 1.68 V of 1.89 V.
The outputs swing 96% and the mid nodes' low level reaches the rail (build/range/line_ff), so the
p side is the slow one, with 17.8/15.4 uA (n/p) in each stage 1 starving device at code 0,
VC 0.3 V (DC sweep, build/range/sw_old_ff). We changed the vbn copy XMD2 from 1.6 um to 1.0, 1.3
and 1.9 um, which scales the n current alone. The check gave 84.4, 89.0 and 87.6%
(build/range/ln_n1p0_ff, ln_n1p3_ff, ln_n1p9_ff, copies of the line deck), and at VC 0.8 V the
check near 670 MHz gave 79.6 to 87.8% or stopped the line. None reached 90%, so XMD2 stays at
1.6 um and the rising edge of the cell's mid node remains the limit.
