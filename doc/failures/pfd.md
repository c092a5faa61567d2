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

## Skew figure printed with its sign

With the pump's switch devices as the load, the bench printed up_dnb_skew_ps as -3.96 ps at tt,
and signoff read a negative figure against a maximum as not measured. The bench now prints the
magnitude of the worse edge for up_dnb_skew_ps and dn_upb_skew_ps, and the signed rise and fall
values beside them.

## Drive skew of 4 to 7 ps with the pump's switches as load

The bench first loaded up, upb, dn and dnb with 4 fF. With the pump's own switch devices
(lvt, 4/0.35 um on up and upb, 8/0.15 um on dn and dnb) the up and dnb skew was 3.96, 7.17 and
2.42 ps at tt, ss and ff (build/pfd/base_tt, base_ss, base_ff, schematic). The pass gate in the
complement path has little overdrive at mid-rail, so its delay grows much faster at ss than the
inverter it stands in for. A latch between up and upb (0.84/0.42 to 2.5/1.25 um) made the worst
skew 9 to 12 ps. A complement of two inverters needed a weak first stage, and its slow edge left
up to 10 ps between up and upb at ss and between dn and upb at ff (build/pfd/explore, k2_* and
v2_*, schematic).

The complement now has four inverters against three in the true path, with every edge sharp,
and the b, c and e stages were trimmed on all three corners. The up and dnb skew is 0.73, 0.74
and 0.29 ps at tt, ss and ff (build/pfd/final_tt, final_ss, final_ff, schematic). The dn and
upb skew, which no row judges, is still 2.10, 2.32 and 2.75 ps.

## Drive skew moves with vc

The bench holds vc at 0.9 V. With this circuit at vc 0.4 V and 1.4 V the up and dnb rise skew is
-7.27 and +6.70 ps at tt, and the dn and upb fall skew reaches 8.80 ps (build/pfd/explore,
final_vc0.4 and final_vc1.4, schematic), because the switch gates take their channel charge at a
gate voltage that follows vc. Final stages of 8/4 um halved that swing at tt, but after trimming on
the three corners the skew at vc 0.9 V was still 2.04 ps at ff (build/pfd/explore/tune5.log), so the
4/2 um stages stay.

## Reset pulse spread of 1.55 from ss to ff

The pulse is set by the loop of nor, reset pulldown and qb pull-up, which is about 125 ps of gate
delay at tt, so the whole 100 to 150 ps window is taken by gates that spread 1.55 from ss to ff
(113.56, 140.60 and 90.93 ps in build/pfd/base_*, schematic). Four ways to put a delay with less
spread into the loop were tried on a short copy of the bench that stops after the aligned comparison
(build/pfd/explore, schematic, one folder per case and corner).

- An RC after the nor (high-resistance poly, 1 um, and a 1 by 1 um PMOS capacitor) with two
  inverters to the reset net gave 245, 319 and 189 ps, a ratio of 1.69 (f_x1). The inverters
  alone add about 55 ps at tt.
- With a longer resistor and the sensing inverter's input as the capacitor, the RC itself spread
  1.33 to 1.38, close to the resistor's own spread (14.5, 16.6 and 12.3 kohm for 2 um at tt, ss
  and ff, where the model's temperature coefficient has no effect). The inverter that senses the
  slow ramp spread 1.95 to 2.4, and the pulse ratio stayed at 1.60 to 1.66 whatever its size
  (v_i1a, v_i1b, v_i1c, w_a, w_b).
- Delaying only the edges that start up and dn, with a nor of qb and a delayed qb, should cancel
  the gate part of the loop and leave the RC. The pulse was 130, 178 and 94 ps, a ratio of 1.90
  (n2_x1). The RC part spread 1.55 there, and the two gate delays did not spread alike.
- An n-diffusion resistor spreads only 1.25 at DC, but the ff transient stopped on a timestep too
  small at the resistor's node (r_nd15).

The poly resistors spread 1.35 and the MIM capacitor 1.37 from ss to ff, because the ss corner
takes high resistance and high capacitance together, and only a MOS capacitor runs the other way
(0.94). An ideal poly RC therefore spreads about 1.27, and any mix with the gate loop stays near
1.4 or above. The nor pull-ups are now 2.9 um, which holds ss at 148.15 ps, and ff is at
94.97 ps (build/pfd/final_*, schematic). The pfd_reset_pulse row is out of reach with this
detector.
