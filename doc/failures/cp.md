# Charge pump: failures met during design

## Up and down units drift apart over the control range

Plain mirrored units at L = 1 um differ by up to 9% over vc 0.3 to 1.4 V at tt (sweep_cp), and L = 2 um
only brings this to 8%. The nmos unit's output conductance does most of it. We added a replica branch (a
quarter of the main path) and a trim loop that holds the replica node at vc by adjusting vbn, so the down
units copy the up units at the drain voltages they actually see.

## Trim loop settled 91 mV off at the slow corner

The first trim fed only one drain of each input pair into vbn, with an 8 uA base current. Its injection at
balance then depended on which pair was active, and at ss (vc = 0.9 V, both pairs on) the loop had to pull
the replica 91 mV below vc to remove the surplus (cp bench, ss, mismatch 1.15%). Each pair now feeds vbn
from both drains, one through a fold and one through a subtracting mirror, so the trim adds nothing at
balance, and the base current is the full 10 uA. Mismatch at ss dropped to 0.64% with that change.

## Net charge with up and dn on together

The first pump delivered -2.3 fC (T band) and -3.9 fC (2T band) per compare at ss (cp bench,
net_charge_fc, 120 ps pulses at 800 MHz). That is about 90 ps of static error. Three causes were found
in turn:

- The vc branch had two series devices and the dump branch one, and the pmos switches loaded up and upb
  twice as much as the nmos switches loaded dn and dnb. We added XMDU and XMDD to the dump branches and
  matched the gate areas, which gave -0.7 and -1.7 fC at ss.
- Internal kit buffers on the four drives made it worse (-1.6 and -3.6 fC at tt), because buf_2 has
  unequal rise and fall delays and so shrinks the low-going upb pulse while it stretches the high-going
  dn pulse. Skewed inverters that made each pair steer at the crossing of its two gates did not help
  either (+1.1 and +2.1 fC at ss), because their slow edges do not finish within 120 ps at ss. Both were
  removed.
- The real limit was the regular-Vt pmos switch. With su near 1.07 V it conducts only while upb is below
  about 0.2 V, so at ss the up-only test delivered 1.3 fC instead of 2.6 fC. The switches are now lvt
  (pmos at L = 0.35 um), which gives -0.08 and -0.65 fC at ss and under 0.25 fC at tt and ff.

## Top-of-range mismatch with the narrower lvt switches

With 2 um lvt pmos switches the 2T band mismatch at vc = 1.31 V reached 9.4% at ss, because the replica
switches carried T-band current while the main switches carried twice that. The replica source and sink
now have a band leg (XMPR2, XMNR2), so the switch drops track the main path. Worst mismatch is 1.96% at ss.

## Leakage onto vc at 125 C

The preset switch at L = 0.15 um leaked 23 nA onto vc at ss (cp bench, freeze_leak_na), which is 1.4 ps
of static error at 40 uA. At L = 0.3 um the leakage is 0.03 nA and the 2 pF preset still takes only
6.2 ns at ss.

## Open at the crossings of the specification's ranges

These were run once with the cp bench outside the signoff corners and are not yet mended:

| case | figure | value |
|---|---|---|
| ss process, 1.71 V, -40 C | net_charge_fc (2T band) | -2.23 fC, about 85 ps at 26 uA |
| ff process, 1.71 V, 125 C | mismatch_pct (2T band, vc 1.31 V) | 5.05% |

In the cold slow case the lvt pmos switch again conducts over only part of the 120 ps upb pulse that
buf_2 delivers, so the up charge falls short. In the hot fast case the reference gives 16 uA, the 2T band
runs at 64 uA, and the up units leave saturation at the top of the range.

## Narrow replica legs for the T band leg

When the band leg became one finger that is on in the T band only (for the loop gain, see the
loop notes), we first cut the replica's band legs to a quarter of it (pmos W 1.25 um, nmos W 1 um)
so that the replica would stay a quarter of the main path. At tt the T band then read 24.6 uA up
against 27.7 uA down, a 12.5% mismatch (cp bench at tt, schematic, in build/loop3/cp_tt, a folder
the run after the fix reused). The narrow nmos leg gives much less than a quarter of a 4 um
finger, so the trim raised vbn for every down unit. The replica's band legs are whole fingers
again (W 5 and 4 um), the same devices as the main band leg. Matching is then 0.95% at tt, 4.47%
at ss (T band at VC 1.31 V) and 1.06% at ff (build/loop3/cp_tt, cp_ss and cp_ff).

## Pump scaled to 40 and 50 uA on the present switches

To cut the 2T loop gain through the capacitor instead of the current, we tried cpscale 2 with the
one-finger band leg (40 uA in the 2T band, 50 uA in the T band), switches and replica unchanged.
Matching missed: 8.2% at tt and 11.7% at ss, with 3.4% at ff (build/loop3/cpB_tt, cpB_ss and
cpB_ff, schematic). The steering switches and the replica's quarter-size switches were sized for
40 uA at most, so the T band's 50 uA leaves them short of headroom at the top of the range. We
went back to cpscale 1. A pump for these currents needs its switches and replica sized again.

## Quarter replica at 40 and 50 uA on the 20 uA switches

The pump now runs 40 uA in the 2T band and 50 uA in the T band, and the replica is a quarter of
the main path in both bands (two unit fingers and one of the band leg's four 2.5 um fingers).
On the 20 uA switches (pmos W 2 um, nmos W 4 um, replica quarters) matching was met, 3.51% at tt,
2.90% at ss and 1.32% at ff (build/pump/cp1_tt, cp1_ss and cp1_ff, schematic). The up side ran
out of headroom at VC 1.4 V, though, with the T band's up current 45.9 uA against 51.3 uA at the
bottom (tt), and the net charge per comparison went to -0.44 fC at tt and -1.00 fC at ss (T band),
against 0.09 fC before. The switches carry two to two and a half times their former current, so
their drop and the su node's swing at each crossing grew with it. Doubling the pmos switches alone
(build/pump/cp_v3_tt) fixed the headroom but left -0.32 fC at tt, because the up and down sides
then no longer cross alike. Both sides' switches and their replica quarters are now twice as wide
(pmos 4 um, nmos 8 um), which gives 0.54% at tt, 0.64% at ss and 1.42% at ff. The worst net charge
per comparison is then -0.07, +0.21 and -0.04 fC (build/pump/cp_tt, cp_ss and cp_ff, schematic). The
folders of the earlier runs in this section were not kept, and these three are a rerun of the final pump.

The one-finger replica of the 2T band had halved the trim loop's bandwidth, and rep trailed VC by
up to 58 mV at ss while VC slewed (pump_slew bench, trim_tracking). With the replica at a quarter of
the 40 uA path it carries 10 uA again, and on the same 50 fF rep capacitor the largest gap is 30.9 mV
at tt, 34.2 mV at ss and 27.0 mV at ff, ringing out within 7.9, 11.8 and 5.5 mV (build/pump/slew_tt,
slew_ss and slew_ff, schematic).
