# pfd: failures met on the way

## Bench too slow with one detector per case

The first pfd bench had eight detectors, one per timing case, at a 2 ps step over 20 ns. It had run
for 11 minutes at tt when we stopped it. The bench now drives one detector with a fed sequence
that steps through every case, one comparison each, at a 4 ps step. It takes about 40 s at tt.

## Reset pulse of 443 ps

The first reset path was a nor, a 16 kohm high-resistance poly resistor and a 2 by 2 um MIM
capacitor, and the gates around it were slow and heavily loaded (pfd bench, tt). We removed the RC
and upsized the nor and the flop's reset devices, so the reset delay is the loop of nor, reset
pulldown and qb pull-up alone (119 ps at tt).

## Resistor in the reset path widens the corner spread

A 3 um resistor between the nor and the reset net moved the pulse to 190 ps at ss and 123 ps at
ff, a ratio of 1.55, no better than the gates alone. The poly resistor gets slower at the slow
corner too (high sheet resistance and a positive temperature coefficient at 125 C). No resistor is
used.

## upb and dnb stuck near the rail in the aligned case

With keepers as strong as the drivers and a 0.5 um pass gate, the complement path never completed
a transition within the 140 ps reset pulse (pfd bench, tt). The keepers were cut to 0.42 um and the
complement path was given a 4.5/1.8 um inverter and a 3/1 um pass gate.

## up against dnb skew of 32 ps on the rising edge

The rising edge through the pass gate was about 20 ps slower than the falling edge of the middle
inverter of the up path (pfd bench, tt). The c inverter's PMOS and NMOS widths were trimmed
separately, one per edge, which brought both edges within 1.5 ps at tt. At ss and ff the skew is
still 4 to 5 ps, because the pass gate and the inverters do not track over corners.

## Window flags outside 40 to 80 ps

With two minimum inverters as the data delay, no flag was set even at an 80 ps lead, and with no
delay the flag set at 40 ps (pfd bench, tt). The kit flop's own setup time (about 40 to 57 ps)
is most of the window. A 10 kohm poly resistor in the data path puts the tt window between 40 and
80 ps. The flop's setup time spreads with the corner, so at ss the window is above 80 ps and at ff
below 40 ps.

## Comparisons in ngspice control lines

A `>` or `<` inside a let was read as an output redirect ("ambiguous output redirect"). The bench
uses gt and lt.

## First-reference-edge mask hid the pairing

The detector ignored the first reference edge after run, so that a reference edge arriving before
any feedback edge could not start the first comparison. From VC at VDD a right pairing makes the
first comparison feedback-first and a wrong one reference-first, and the mask threw away exactly
the edge that would have shown the difference. The pairing is now built from the
feedback side in the dll top level (the feedback divider starts first, the reference divider on
the first or second tap0 edge after the first feedback edge), and the mask and its dummy copy on
the feedback input are gone. The bench drops its masked-edge check and pairs feedback edge k with
reference edge k from the first comparison.
