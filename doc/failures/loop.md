# Loop failures

## Behavioural line too slow at 800 MHz

The first behavioural loop (benches/behavioural/loop.spice, tt) modelled each cell as one ramp
stage that reached mid-supply after one cell delay. At 800 MHz a full swing then took twice the
cell delay, longer than the 625 ps half period, so the ramp never reached a rail and the first
feedback edge came about 9 ns late. The detector held up for the whole gap and pumped VC far
above VDD. We split each cell into two ramp stages of half the delay, as the transistor cell has,
and clamped the behavioural VC to the rails. Both bands then locked from VC = VDD.
