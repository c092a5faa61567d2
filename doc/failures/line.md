# Delay line: failures met during design

## Bias generator

**Summing diode left no headroom.** With a pfet_01v8 diode (W 2, L 0.5) on the summed branch
current, vbp sat near 0.5 V, because that device needs about 1.2 V of Vsg at 10 uA. The small-W/L
and stacked branches then ran in triode and the current flattened above VC = 1.2 V instead of
rising. Seen in the bias DC sweep at tt. Fixed by moving the summing diode and every cell starving
PMOS to pfet_01v8_lvt (L 0.7, twice its minimum) and adding an lvt cascode with its gate on vdd,
which holds the branch drains near 1.2 V.

**p-well clamp too high.** A W 2 clamp diode let the p-well reach 0.45 V at tt, since the
follower kept pushing current into it. Widening it to W 10 (lvt) gave 0.375 V at tt but 0.42 V at
ff (cold raises the threshold). Seen in the biasgen bench at tt and ff. Fixed by limiting the
follower to about 0.05 uA (XMR3, L 16) and widening the clamp to W 20. The p-well now peaks at
0.32 V (tt), 0.22 V (ss) and 0.38 V (ff).

**Deep n-well junction diode upset the DC solution.** Adding the p-well to deep n-well parasitic
diode (sky130_fd_pr__model__parasitic__diode_pw2dn, area 64 um2) to the p-well node moved the DC
solution to 0.68 V on that node, independent of VC, although the diode alone conducts only
picoamps in reverse. Seen in the bias DC sweep at tt. We left the diode out of the schematic and
will look at the junction again once the layout is extracted.

**The p-well lagged VC by tens of nanoseconds.** The follower (XMB2, held to about 0.05 uA by XMR3
at L 16) and the W 20 clamp diode formed a subthreshold divider that carries only nanoamps at low
VC, so the p-well slewed at about 1 mV/ns and the body-driven branch current trailed VC. In the
closed loop at tt (T band, 480 MHz) the line delay kept growing by 15 to 25 ps for 50 to 100 ns
after VC had stopped, and the loop hunted. Fixed by a level shifter (lvt pfet XMB4 up, nfet XMB2
back down, 2 uA each) that gives a buffered copy of VC, and an xhigh_po divider that halves it into
the p-well. The ceiling is now the XMR3 current (1.75 uA) times the lower resistor, 0.355 V at tt
(0.38 V at ss, 0.31 V at ff), and the p-well follows a 0.1 V step within about 1 ns. Seen in the
biasgen bench step case at tt.

**vbp and vbn still settle in tens of nanoseconds.** With the p-well fixed, the stage currents need
28 to 52 ns after a 0.1 V VC step to stay within 0.2% of their final value (bias_settle_ns, biasgen
bench, tt), against 59 to 81 ns before. vbp and vbn carry about 2 pF of cell gates and are driven by
diodes at the stage 1 current. We doubled the summed current (the diodes now equal the stage 1 pair
instead of half of it) and cut both MIMs to 5 by 5 um, which gave the improvement above. The 5 ns
goal is not met yet.

## Delay cell

**Tap loads made stage 2 dominate and the swing decayed along the line.** With stage 2 at four
times the stage 1 current and the 20 fF tap load (two mux inputs, a tap buffer, the next cell) on
its output, the output ramp lasted about twice the cell delay. At 480 MHz and a 420 ps cell the
peaks fell from 1.75 V at c0 to 1.5 V at c5, and the per-cell delay drifted from 435 ps to 396 ps.
Seen in the line bench at tt.

**Partial swing let both stage 1 outputs drift high.** Once a node could no longer complete its
ramp within a half period, any pull-up to pull-down imbalance moved both midn and midp towards
vdd, both cell outputs then sat near 0.1 V and the line stopped. Seen in the cell sweep at tt,
540 MHz and 800 MHz, below about 15 uA of stage 1 current. Fixed by weak cross-coupled keepers on
the stage 1 rails (W 0.42, L 0.3; L 0.6 made the cell about 30% slower) and by doubling the stage 2
inverters, which cut the current-independent part of the delay by about 100 ps.

**The 2T band cannot be swept at 800 MHz.** A two-stage cell whose node ramps last about twice
their share of the delay cannot reach 0.4 T at high input frequency. At 800 MHz the cell stops
below about 20 uA (a delay near 500 ps), so the 2T lock point itself sits at the edge. The line
bench therefore sweeps the 2T band at 540 MHz. Seen in the cell sweep at tt, 800 MHz.

**Aux leg at twice the main leg made the bands disagree.** With the aux devices twice the main
ones, the T band ran at 0.64 times the 2T delay, so a current range long enough for the 2T band to
reach 733 ps put the T band's slow end near 400 ps. Seen in the line bench at tt (413 ps at
VC = 0.3 V). Fixed by making the aux leg equal to the main leg and widening the bias current range
to 14 to 30 uA of stage 1 current over VC 0.3 to 1.4 V.

**The 2T band still stops near 530 ps at 800 MHz.** The cell sweep at tt, 800 MHz, aux off, gives
531 ps with 97% swing at 22 uA of stage 1 current and no edges at 18 uA or below. At 20 uA the
waveforms show the low pulse of the driving cell shrinking to about 0.2 ns, so the mid node of the
next cell reaches only 0.7 V before its input turns back and the chain stops. Two changes were tried
and dropped. Without the stage 1 keepers the cell gave 250 to 330 ps with partial swing at 800 and
546 MHz, which is the drift of both mid nodes described above. With stage 2 at three times the
stage 1 current instead of five, the cell stopped below 22 uA at 800 MHz with under 2% swing. The
cell is unchanged and the 560 ps target at 800 MHz is open.

## Line

**Cell 1 ran short behind a single front dummy.** The front dummy is driven by the sharp clkin
edges, so its output ramp was not yet that of a loaded cell and cell 1 came out 14 ps shorter than
cells 2 to 5 (spread 18 ps at VC = 0.3 V, T band). Seen in the line bench at tt. Fixed by a second
front dummy ahead of the one that gives c0. The spread is now 1 to 5.5 ps over the usable range,
still above the 1 ps target.

**Start-up edges broke the per-cell chain at the long end.** At VC = 0.3 and 0.4 V in the 2T band
the line needs about ten input cycles after clk_en before every tap carries the same edge train,
and the measurement, which skips two cycles, reported a missing edge. Seen in the line bench at tt.
Fixed by writing each run from 12 ns (T band) or 14 ns (2T band) onwards, and by raising clk_en
0.5 ns into the run so the clock gate passes a clean first pulse.

**At a fixed clock inside the 2T band the long end flattened.** The line bench swept the 2T band
at 540 MHz, where cells longer than about 550 ps no longer complete their swing, so the delay curve
bent towards T/4 a stage and showed a gain collapse that the locked loop never sees. Both bands are
now swept at 400 MHz, below the lock frequency of every VC point, and each run's clock is written
to line_grid.txt.

## Range and swing at 800 MHz: three attempts

The line must cover 2.2:1 of delay in each band at one corner and switch at 800 MHz with a cell of
550 ps, 0.88 of the half period. Three redesigns were tried on the schematic. None beat the cell in
circuits/dcell.spice on both counts, so that cell stays, and the range and swing rows stand in
signoff/pending with its figures.

**Attempt 1: shared starving pair with a smaller rail.** Each auxiliary starving device went behind
its band switch, so in the 2T band the rail carries only a small switch drain. The bias was
mirrored up into the cells (stage 1 P 2.4 times, N 1.56 times the diodes), the stage 2 inverters
were widened to 1.26/2.52 um and the bias range widened (floor W 0.8, small-W/L branch doubled,
stacked branch 1.5 times). The 2T band then spanned 728 to 347 ps at tt (VC 0.3 to 1.4 V, 400 MHz)
and the T band 473 to 269 ps, but the line stopped switching at 800 MHz beyond a cell of about
410 ps at tt and 450 ps at ss, the curves flattened at the top (gain ratio 7 to 12), rise and fall
differed by up to 23% at ff, and the duty drift was 3 to 8 ps a cell. The larger starving devices
put more charge on the rails, so each node ramp lasted about three stage delays and the swing
decayed from cell to cell at 800 MHz. A MIM load of 4 fF on each mid node slowed the cell without
letting it switch at 800 MHz.

**Attempt 2: one starving pair per inverter.** With the starving device at the supply and the
inverter device at the node, each rail is one drain and one source. Sized for 1 ps per edge the
drains still shared enough charge that a fourfold current moved the delay by 1.47 times. With
L 0.5 devices about 200 ps of each cell still did not follow the current, the T band spanned only
294 to 233 ps at tt, and the line stopped at about 0.45 of the half period (near a 380 ps cell at
800 MHz, ss). Stage 1 fell 43% slower than it rose at ss and 22% faster at ff, and vbp, now on its
own diode with about 5 pF of starving gates, settled with a 44 ns time constant.

**What limits the swing.** In a chain of starved inverters the next stage starts its ramp when its
input passes the device threshold, well before mid-swing, so a node ramp lasts about four stage
delays in the ideal case and three to 3.5 in these cells. Keepers on the shared starved rails make
it worse, because the keeper of one branch draws the rail current that the other branch's inverter
needs: removing the stage 1 keepers of the present cell cut it from about 490 to 330 ps at
800 MHz (VC 0.85 V, tt), and the two branches then drifted apart. Keepers on their own small
starving pairs (stage 1 0.5/0.25 um, stage 2 2.5/1.25 um, times two) made the five cells agree
within 34 ps and kept full swing up to about 520 ps at VC 0.7 V, against about 490 ps for the
present cell (scratch chain runs at 800 MHz, tt). At 2.5 and 3 times they latch and the line stops.

**Attempt 3: completion devices in place of the keepers.** The cross-coupled keepers were removed,
and each internal node got a pull-up and a pull-down that conduct only while the stage input
already drives the node that way and the partner node has crossed, so they never fight a
starving device and they snap each node to its rail. The bias floor was halved. The five cells
then agreed within 6 ps at 800 MHz (510 to 516 ps at VC 0.3 V, tt, 95% swing), and the slow
corner reached 423 ps at VC 1.31 V. But the line still stopped near 505 ps at 800 MHz at ss and
near 535 ps at tt with the starving devices scaled to bring 550 ps into range, rise and fall
differed by 31% at ss, the T band ran at 0.86 of the 2T band instead of 0.68 (the completion
devices carry the same share in both bands), and the 2T band's long end at 400 MHz was only 540,
603 and 492 ps at tt, ss and ff (swing and line benches, schematic). The bias settled to 0.2% in
61 ns against 52 ns before. Not taken.

The three attempts agree on the cause: a starved stage's node ramp lasts three to four stage
delays, so a cell of 0.88 of the half period cannot switch fully whatever the sizes. The next
step is a cell whose stage starts its ramp later in its input's swing (a threshold near
mid-supply on the input device, or a delay that ends on a threshold crossing with a completion
that does not carry the band's share), together with the range code of the architecture for the
corner spread.

## The range code, and two limits it cannot move

**Where the top of the range goes.** At ss with VC at VDD the summing diode sits at vbp = 0.647 V
and the branch sum node at 0.627 V, so the cascode XMK1 has run out of headroom and the branches
are in triode. The bias current therefore compresses at the top of VC, which flattens the delay
curve there (the gain_ratio misses) and is why a wider summing diode or larger branches cannot
speed up the top: the extra current never arrives. Fix taken: rather than more current from the
branches, the range code changes the share of the branch current that the cells mirror, by
switching legs on the summing diode XMD1 (codes 0 to 3 about 0.65, 0.8, 1 and 1.3 of the code 2
current). vbn follows vbp through XMD2, so both starving devices scale together.

**The slow-corner T band is an intrinsic cell limit.** With the starving devices forced fully on
(vbp at 0 V, vbn at VDD) the T-band cell at ss takes 342.7 ps at 400 MHz, which corresponds to 584 MHz
before any starving at all (scratch run of the line with the bias pins driven by ideal sources, schematic).
With the code 3 legs the shortest T-band cell at ss is about 417 ps, close to 480 MHz, against
574 MHz in the specification. No range code reaches it; the remaining lever is the cell itself.
At ss the 2T band at code 0 reaches down to about 466 MHz, so the control block's search falls
back to the 2T band for the T-band frequencies above the T band's reach, and the loop still locks
there.

Per-code cell delay at 400 MHz, VC 0.3 V to VDD (scratch sweep of the line with the range legs,
median rise-to-rise delay a cell, schematic; slightly shorter than the line bench's figures):

| corner, band | code 0 (ps) | code 1 (ps) | code 2 (ps) | code 3 (ps) |
|---|---|---|---|---|
| tt, T | 684 to 345 | 608 to 333 | 520 to 321 | 448 to 309 |
| tt, 2T | 843 to 455 | 720 to 431 | 644 to 405 | 567 to 378 |
| ss, T | 707 to 456 | 641 to 443 | 576 to 431 | 518 to 417 |
| ss, 2T | 858 to 548 | 755 to 532 | 681 to 511 | 617 to 492 |
| ff, T | 653 to 261 | 558 to 252 | 473 to 243 | 398 to 235 |
| ff, 2T | 891 to 366 | 708 to 342 | 615 to 319 | 534 to 292 |

With the codes together, the T band's 400 MHz and the 2T band's 546 and 800 MHz lock points lie
inside the range at every corner, and 574 MHz in the T band at tt and ff.
