# clkin design failures

## Duty distortion from the pass-gate path

The first single-to-differential stage used the same 0.84/1.68 inverter after the pass gate as in the true path. The clkin bench at tt gave 6.5 ps of duty distortion, because sn rose 9 ps later than it fell. The inverter after the pass gate sees a slower falling input than the true-path inverter does. We widened its pfet to 2.2 um, which brings sn rise and fall within 1 ps and the whole block to 0.1 ps at tt.

## inp/inn skew at the slow corner

With the clocked inverters driving inp and inn directly, the skew was 14 ps at ss (clkin bench), against 2 ps at tt. The stacked pfets pulled up faster than the stacked nfets pulled down at 125 C, and the slow output edges turned that into a large offset between each pin's mid-crossing and the differential crossing. A cross-coupled pair on the outputs only brought it to 12 ps. The gates now drive inp_pre and inn_pre, and a plain inverter follows each. Each output edge then passes one pfet stage and one nfet stage, so the drift in the nfet/pfet ratio cancels. Skew is now 1.6 ps at ss and 2.6 ps at ff.

## Enable sweep missed the sampling edge

In the first version of the clkin bench, all eight enable phases fell between two sampling edges of the retiming flop, so every run passed its first pulse in the same cycle and the sweep never tested an enable near the edge. The sweep now starts at 4.6 ns, and the first passed pulse moves by one input cycle across the eight phases.

## Smaller input buffer

Replacing the two clkinv_2 input inverters with clkinv_1 to save power raised the duty distortion to 5.9 ps at tt (clkin bench) and saved only 9 uW. The second inverter carries the flop clocks and the single-to-differential stage, so the two cells no longer cancel. We went back to clkinv_2.

## Early enable margin

The sizing sweep (sweep_logic) showed that en rose only 51 ps after sp had settled low at ff. A buf_2 after the second flop moves en to 88 to 166 ps after sp settles, and it still arrives 380 to 500 ps before the next rising edge reaches sp at 800 MHz.
