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

## The held-out study against the chain sweep

**Neither the drive nor the start from rest explains why the study's cell stops here.** The
study reported 90% swing at 800 MHz up to 576 ps at tt with keeper pairs at 1.5 times the stage
current. We ran its stated sizes in the chain sweep (starving devices p lvt 2/0.35 and n 1/0.25,
stage 2 five times, stage 1 inverters 0.84/1.68, stage 2 1.26/2.52, keepers 0.63/0.15 on the mid
and output nodes, keeper pairs 1.5 times) at 800 MHz and tt, and changed one thing at a time.

| variant | highest current that stops the line | lowest that runs, cell and worst swing | run |
|---|---|---|---|
| drive through clkin from 50 ohm | 42.9 uA | 45.5 uA, crossings out of step (653 ps), 91.9%; 48.2 uA, 505 ps, 94.3% | build/cell/why15_clkin_tt |
| ideal differential drive, 50 ps edges | 42.9 uA | 45.5 uA, 526 ps, 90.1% | build/cell/why15_ideal_tt |
| keeper legs held off for the first 4 ns | 44.1 uA | 47.6 uA, 510 ps, 93.9% | build/cell/why15_keepon_tt |
| auxiliary legs on, so keeper pairs at 0.75 of the stage | 20.6 uA (41 uA a stage) | 22.2 uA (44 uA a stage), crossings out of step, 92.1% | build/cell/why15_aux_tt |

The ideal drive moves the limit by less than one current step, so clkin is not the cause. With
the keepers held off the line starts and then dies once they come on: at 44.1 uA cells 1 to 5
swung 90.5, 88.7, 32.5, 0 and 0%, so the loss grows along the line and a start from rest plays no
part. With the auxiliary legs on (a study that counted the stage current with both legs would
have built this) the line stops at about the same stage current. In every variant the limit
is 505 to 526 ps, below the 555 ps of our own candidate, and the 576 ps of the study cannot be reached from the
sizes it states. The difference lies in something the study does not give, so we no longer size
from its figures.

The same set of runs showed that a cell that cannot finish its swing does not stop in place. Its
short pulse reaches the next cell with less time to swing, so the loss grows from cell to cell
and the line dies within three cells, which is why every limit in this file is a cliff.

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

**Stronger keepers on the mid node latch the line at ff on the real bias.** In the chain sweep at
546 MHz (ideal bias, tt unless marked) we tried the mid keepers alone. The sweep runs only 16 ns,
about nine cycles at 546 MHz, and the line delay is still drifting by then (cell 3's half periods
added up to 1945 ps against 1832 ps in build/cell/c546_base_tt), so these runs rank the sizings and
do not give limits.

| mid node change | near the limit | 90% limit | run |
|---|---|---|---|
| none (candidate) | 794 ps 85.8%, 758 ps 90.1% | about 757 ps | build/cell/c546_base_tt |
| keeper pairs 0.9 times, output pairs 0.8 | 814 ps 88.2%, 749 ps 92.2% | about 785 ps | build/cell/c546_k09_tt |
| p keepers 1.26/0.15 | 794 ps 88.8%, 739 ps 92.5% | about 775 ps | build/cell/c546_kp126_tt |
| stage 1 pfets 3.36/0.15 | 808 ps 84.2%, 757 ps 89.3% | about 745 ps | build/cell/c546_s1p336_tt |
| pairs 0.9 times and p keepers 1.26 | 810 ps 90.0%; ff 786 ps 89.9% | about 810 ps | build/cell/c546_combo_tt, _ff |
| pairs 0.95 times and p keepers 1.26 | 794 ps 91.8%; ff 782 ps 91.7% | above 800 ps, with points out of step | build/cell/c546_k095_tt, _ff |

A p keeper of twice the n keeper's width helps because the p keeper is what lags its own starving
current, and the mid node's top is the slow end. On the swing bench at ff, though, the sizing with
pairs at 0.9 times and 1.26 p keepers switched only now and then near 550 ps at 800 MHz and ran out
of checks at 541 ps, and at 546 MHz it did not switch from VC 0.9 to 1.05 V (870 ps at 1.095 V, run
stopped there, build/cell/swing_combo_ff). The 1.26 p keepers alone at 0.8 times gave 89.3% at
800 MHz (547 ps) and at 546 MHz switched only now and then from VC 0.85 to 1.05 V, so the trim
ended with a stopped line (build/cell/swing_kp126_ff). At ff, code 0 and low VC the real generator
gives the n devices about 1.16 times the p current (build/range/sw_old_ff), so a keeper pair at 0.9 times acts as about
1.04 times against the rising mid node, and that node latches.

**Rail capacitance sets the low-current limit.** With half-width starving devices (p lvt 2/0.35,
n 1/0.25, every leg, switch and keeper pair halved with them, inverters and keepers unchanged) the
chain sweep's 546 MHz limit moved from about 757 to 815 ps at tt and from about 710 to 815 ps at ff,
and the cell needed 20 uA instead of 14.5 uA for 810 ps (build/cell/c546_narrow2_tt,
c546_narrow2_ff). We read this as the rail's own charge. The drains of the starving device and
the auxiliary leg hold charge on the rail, which every edge draws at once whatever the bias, so at
low current the node starts early and then finishes at the starved rate. Halving the widths halves
that charge at the same current. Halving stage 2 alone (2.5 times stage 1) lost the output node
instead (88.1% at 761 ps, build/cell/c546_s2half_tt). At ss the half-width cell gave 89.8% at
796 ps at 546 MHz and 91.1% at 548 ps at 800 MHz (build/cell/c546_narrow_ss, c800_narrow_ss), and
fully on at ss, T band, 288 ps against 259 ps for the candidate (build/cell/fullon_narrow_ss,
fullon_base_ss).

**The half-width cell on the swing bench missed swing_546 at ss and the T band's top.** The
half-width cell above, with the bias diodes halved to match (XMD1 0.77 um, the range legs at
L 0.7, XMD1D 1.1 um), gave the following on the swing bench (build/cell/half_swing_tt, _ss, _ff).

| corner | swing_800 | swing_546 |
|---|---|---|
| tt | no figure: the trim ran out of its 30 checks at 560 ps, where the swing was 91.3% | 90.2% (809 ps) |
| ss | 90.5% (547 ps) | 89.2% (807 ps) |
| ff | 91.7% (547 ps) | 90.3% (810 ps) |

At ff the 546 MHz trim lost every edge once, at VC 0.62 V. At ss the worst node was the mid node,
whose top stopped 130 mV short of the supply and whose bottom stopped 56 mV above ground, while the
outputs swung 94.8% (build/cell/diag_ss_half, a copy of the swing deck that prints every node).
The narrow starving devices also cost the T band's top at ss. In a copy of the swing deck run in
the T band at code 3 and 600 MHz, where the trim ends at VC 1.31 V, the cell took 370 ps against
332 ps for the full-width cell (build/cell/tb_ss_half, tb_ss_old), which is about 540 MHz against
the 574 MHz of t_band_top. The same copy gives 332 ps where the line bench gave 328 ps for the
full-width cell, so it ranks the T band's top well enough.

**The auxiliary leg's switch on the rail side and two-finger rail devices met both swing rows.** With the
switch between the supply and the leg, the leg's device stays on when the switch is off in the 2T
band. Its channel and both its junctions then hang on the rail next to the starving device's
drain. With the switch between the rail and the leg, the rail sees only the switch's drain. We
also drew every device whose drain sits on a rail (the starving devices, the switches and the
keepers' starving devices) as two fingers around one drain, which halves the rail's junction. The
widths, the bias generator and every other device stay as in the full-width cell. The table gives
the worst node swings at 546 MHz and ss on the deck copy that prints every node, and the T-band
cell at VC 1.31 V, ss, from the copy described above.

| cell | mid swing, 546 MHz, ss | output swing | T-band cell at VC 1.31 V, ss | runs (build/cell/) |
|---|---|---|---|---|
| full width | 86.2% (swing bench) | | 332 ps | swing_A2_ss, tb_ss_old |
| half width | 89.2% | 94.8% | 370 ps | diag_ss_half, tb_ss_half |
| half width, stage 2 at 4 times stage 1 | 89.8% | 92.9% | not run | diag_ss_s2x4 |
| half width, mid p keepers 1.26/0.15 | 89.4% | 95.8% | not run | diag_ss_kp126 |
| half width, vbn diode XMD3 0.84 um | 89.4% | 95.2% | not run | diag_ss_d3084 |
| half width, vbn copy XMD2 1.3 um | 83.7% | 88.5% | not run | diag_ss_d213 |
| half width, switch on the rail side | 91.9% | 95.7% | 359 ps | diag_ss_halfswap, tb_ss_halfswap |
| full width, switch on the rail side | 87.6% | 94.1% | 317 ps | diag_ss_oldswap, tb_ss_oldswap |
| full width, switch on the rail side, rail devices on two fingers | 91.6% | 96.5% | 320 ps | diag_ss_oldswapfold, tb_ss_oldswapfold |
| as above, inverters also on two fingers | 90.8% | 94.2% | 313 ps | diag_ss_oldsfi, tb_ss_oldsfi |

We carried the last but one to the benches, because it keeps the full-width cell's T-band top and
the most swing at 546 MHz. Folding the inverters as well shortens the T-band cell by 7 ps, but their smaller drain
moves the balance between the mid and output nodes and costs 0.8 points at 546 MHz. Note that a
two-finger device uses the kit's bin for half its width, which moved the stage currents by a few
percent at equal gate voltage (DC, build/cell/biasdc/nf.sp). On the swing bench this cell gave the
following (build/cell/sf_swing_tt, _ss, _ff).

| corner | swing_800 | swing_546 | CPU time |
|---|---|---|---|
| tt | 94.7% (552 ps, VC 0.74 V) | 91.9% (805 ps, VC 0.96 V) | 112 s |
| ss | 93.7% (550 ps, VC 1.02 V) | 91.6% (808 ps, VC 0.97 V) | 163 s |
| ff | 93.2% (547 ps, VC 0.56 V) | 90.3% (810 ps, VC 0.87 V) | 243 s |

At ff the 546 MHz point sits close to the switching limit. At VC 0.855 V the trim read 811, 758,
935 and 766 ps on successive checks and then lost every edge, and it settled only at VC 0.87 V.
The loop must therefore not overshoot past 810 ps at ff and code 0, and the 0.3-point margin of
swing_546 at ff is the smallest of the six figures. The 800 MHz trim at ss took 28 of its 30 checks,
because the delay creeps for tens of ns after each VC step.

**The same change moved both bands' delay curves, so the line bench fails with it.** With the
auxiliary leg cut off from the rail, the 2T-band cell follows its current much more closely and
is longer at every VC, while the T-band cell got shorter. We think the leg's internal node, which
now reaches the rail through the closed switch in the T band, adds to the rail's charge there. On
the line bench at tt (build/cell/sf_line_tt, 507 CPU seconds) the cell at code 0 moved as follows
against the present cell (build/signoff/quorum_taps/spec/line/tt of the main checkout).

| band, code 0 | VC 0.3 V | VC 0.8 V | VC 1.4 V | VC 1.5 V |
|---|---|---|---|---|
| 2T, present cell | 948 ps | 688 ps | 400 ps | 355 ps |
| 2T, this cell | 1128 ps | 878 ps | 548 ps | 481 ps |
| T, present cell | 681 ps | 552 ps | 390 ps | 352 ps |
| T, this cell | 452 ps | 393 ps | 319 ps | 301 ps |

The tt rows were t_band_top 820.7 MHz, t_band_bottom 442.4 MHz (missed, against at most 400),
t2_band_top 1063.8 MHz, t2_band_bottom 354.5 MHz, gain_ratio 2.03, cell_match 7.98 ps and
rise_fall 47.0%. At ss and ff the 2T-band point at code 0, VC 0.3 V and 400 MHz lies beyond the
line's switching limit (a cell of about 1.1 ns at ff and longer at ss, against the 1 ns of 0.4 T
at 400 MHz). A copy of the swing deck held there at ss read 921 ps for the present cell and about
1.6 ns, with the nodes no longer swinging fully, for this one (build/cell/le_ss_t2_old,
le_ss_t2_sf). On the line bench that point loses edges, some of the deck's measures find nothing, and signoff then
voids every figure of the run (build/cell/sf_line_ss, 460 CPU seconds, and sf_line_ff, 1708 CPU
seconds). The post step run by hand gives the T band's figures, which signoff does not count.

| corner | t_fmax_mhz | t_fmin_mhz | t_gain_ratio | cell_spread_ps | what the post step reports at the 2T point |
|---|---|---|---|---|---|
| ss | 631.7 | 350.4 | 1.95 | 6.64 | an edge is missing |
| ff | 1080.5 | 655.1 | 1.90 | 11.4 | the delay still moves by 6.3% over its last two cycles |

These are in build/cell/sf_line_ss/post_by_hand.txt and sf_line_ff/post_by_hand.txt. At ff the T
band's bottom check failed on swing from VC 0.3 to 0.55 V (87.9% at VC 0.3 V and 604 MHz), so
the band's bottom there is far above the 400 MHz it must reach.

So the cell cannot be taken with the present bias generator. The 2T band needs more current at
its long end (its code 0 at VC 0.3 V must stay under 0.4 T at 400 MHz, that is under 1 ns at ss
and ff), and the T band at code 0 needs less current or a smaller node behind the switch. Note that
narrowing the diodes for more 2T current raises the current of the vbn copy XMD2, which already
takes the supply to 158.7 uA of 170 at ff. The cell is not taken, and circuits/dcell.spice keeps
the present one.

**The T band's speed-up comes from the switch's place, and a narrower switch costs the T band's
top.** In a copy of the swing deck run in the T band at code 0, 300 MHz and VC 0.3 V (tt), the cell
took 533 ps with the present cell, 376 ps with the switch moved to the rail side alone, 383 ps
with the rail devices also on two fingers, and 384 ps with the leg's device on two fingers as well
(build/cell/le_tt_t_old_cells_tt, le_tt_t_old_swap_tt, le_tt_t_sf_cells_tt, le_tt_t_sf_foldaux_tt).
The leg's own drain is therefore not what speeds it up. Switches of a quarter of the width (p 1 um,
n 0.84 um in stage 1 and five times that in stage 2) brought the same cell back to 544 ps and gave
93.7% at 546 MHz and ss (VC 1.06 V), but the T-band cell at VC 1.31 V and ss went from 320 to
348 ps, about 574 MHz and so at the t_band_top limit (build/cell/le_tt_t_sf_sw1, diag_ss_sf_sw1,
tb_ss_sf_sw1). That sizing went through neither the swing bench nor the line bench.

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
