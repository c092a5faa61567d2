# Block benches at the crossings

Each block's bench was run once outside CI at four corners that cross the specification's
ranges, with `make crossings` (configuration benches/crossings/crossings.toml, schematic). CI runs
tt, ss and ff only. The figures below are from that run (build/crossings), before any change
that the misses call for. The line's own benches (line, swing) were not run at the crossings.

| corner | process | supply | temperature | R and C |
|---|---|---|---|---|
| slow_cold | ss | 1.71 V | -40 C | high |
| fast_hot_low | ff | 1.71 V | 125 C | low |
| fast_rc_high | ff | 1.89 V | -40 C | high |
| slow_rc_low | ss | 1.71 V | 125 C | low |

| row | limit | slow_cold | fast_hot_low | fast_rc_high | slow_rc_low |
|---|---|---|---|---|---|
| clkin_duty (ps) | at most 3 | 0.15 | **3.65** | 0.82 | 0.20 |
| clkin_skew (ps) | at most 5 | 1.06 | 0.95 | 2.60 | 1.59 |
| clkin_first_pulse (ps) | at most 5 | 0.43 | 0.09 | 0.05 | 0.35 |
| output_rise_fall (ps) | at most 15 | **26.4** | 7.6 | 12.9 | 10.6 |
| pump_match (%) | at most 5 | 1.31 | **5.05** | 1.21 | **7.55** |
| trim_tracking (mV) | at most 40 | **82.7** | 27.2 | 37.6 | **62.3** |
| vc_leak at 125 C (nA) | at most 1 | 0 | 0 | 0 | 0 |
| bias_current (uA) | at most 170 | 89.0 | 102.1 | 132.9 | 77.0 |
| divider_speed | 1 | 1 | 1 | 1 | 1 |
| presc_speed | 1 | 1 | 1 | 1 | 1 |
| pfd_reset_pulse (ps) | 100 to 150 | **153.9** | 118.6 | **95.0** | 148.0 |
| pfd_drive_skew (ps) | at most 1 | **-2.65** | **5.01** | **3.60** | **4.76** |
| pfd_slip | 1 | 1 | 1 | 1 | 1 |

Bold marks a miss. None of the misses is mended yet, and each stands in signoff/pending under
the key corner_crossings.

The reference current moves from 6.5 to 17.5 uA across these corners (iref bench: 6.7 uA at
slow_cold, 16.4 uA at fast_hot_low, 6.5 uA at fast_rc_high, 17.5 uA at slow_rc_low), because the
constant-gm reference follows its poly resistor and the carrier mobility. The pump current and
with it the loop gain follow it, so the model's gain window must hold over this 2.7:1 spread.

The pump trim tracks VC worse when cold (82.7 mV at slow_cold against 27 mV at tt), where its
4 uA tails give less gain, and the pump mismatch reaches 7.5% at slow_rc_low, at the low end of
the usable range where the down mirror runs short of headroom.

The delay cell's own bench (dcell) ran at every crossing. Its 2T cell delay at VC 0.3 V spans
537 ps (fast_hot_low) to 714 ps (slow_cold, falling), and rising and falling delays differ by up
to 8% (fast_rc_high, VC 0.9 V).
