# pmux and d2s design failures

## d2s rise and fall on slow tap edges

The first d2s used 0.42/0.84 input inverters. As a tap buffer on the 150 ps edges of the d2s bench at tt, its rising delay was 20 ps shorter than its falling delay. The input inverter's pull-down was faster than its pull-up on a slow ramp, and the weak cross-coupled pair did not pull xn and xp together. A 1.26 um input pfet fixed the tap case. It unbalanced the 20 fF case, which was then fixed with a wider output pfet.

## Dummy output inverter

A dummy output inverter on xp was meant to load xp like xn. It cost 20 uW per d2s, and removing it moved the rise/fall difference from 8.4 to 7.8 ps (d2s bench, tt), so it was removed.

## Path mismatch

With all devices at L = 0.15 um, a 20-sample mismatch run of the pmux bench at tt gave 5 to 8 ps sigma per edge for the pmux and d2s path. The sizing sweep (sweep_logic) shows the cause. A falling output driven by a 150 ps input edge has 5.7 ps sigma with a 0.42 um nfet at minimum length, and the pfet-driven edge stays under 1 ps. The d2s input nfets and the pmux input nfets now use L = 0.3 um at 0.84 um (1.2 ps), and the d2s output nfet is 1.4 um (1.1 ps). The path is now 2.5 to 3.6 ps sigma, which is still above the 2 ps budget. Two larger variants did not help enough. A 1.26/2.52 mux output stage gained 0.3 ps for 30 uW. A 1.68 um d2s input stage slowed the mux output edges and made the path worse (6.3 ps on one edge).

## d2s rise and fall at the slow corner

After the L = 0.3 um change, the d2s bench at ss gave 20.8 ps between rise and fall delay, with falling output slower. The 1.0/2.65 output stage pulling 20 fF lost more nfet drive at 125 C than the input stage could offset. A 1.4/3.4 output stage brings it to 10.6 ps at ss and 12.9 ps at ff.

## Fixed measure windows

The pmux and d2s benches first started every measure at 5.1 ns. When the path delay grew, the y5 edge from the previous input crossing fell after 5.1 ns and the rise measure took it (pmux bench, tt). The measures now start 10 ps before the measured input crossing.
