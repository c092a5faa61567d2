# quorum-taps

quorum-taps is a ten-phase delay-locked loop for the transmit clock of a serial link, on SKY130
at 1.8 V. It takes the serializer's 400 to 800 MHz clock and returns ten phases spaced T/10, each
driving 20 fF, for a 10:1 phase-multiplexed serializer. The line is quasi-linear: a bias
generator with three VC-driven branches makes the cell current follow I = A/(B - VC), so the
delay of its five current-starved differential cells is close to linear in VC. A 50 MHz control
block (not built yet) measures the input, picks the band and supervises the loop.

## Block diagram

```
               clk_en (retimed)                       band
                   |                                   |
 clk_in --+--> [clkin] --inp/inn--> [D0]-c0-[C1]-c1-[C2]-c2-[C3]-c3-[C4]-c4-[C5]-c5-[D6]
          |                          |     |     |     |     |      |
          |                          +-----+-----+-----+-----+------+--> 5 x [pmux] --> 10 x [d2s] --> ph0..ph9
          |                          |                              |
          |                       [d2s] tap0                     [d2s] tap5
          |                          |                              |
          |                       [bdiv] ref                     [bdiv] fed
          |                          +------------> [pfd] <---------+
          |                                          | up/dn      \ up_wide dn_wide slip
          |                                        [cp] -- VC -- MIM 1 pF
          |                                          |            \
          |                                       [iref]        [biasgen] --> vbn/vbp to every cell
          +--> [presc] --> presc_clk (to the frequency counter)
```

D0 and D6 are the front and end dummy cells. c0 is the reference tap and c5 the feedback tap, so
the loop sets cells 1 to 5 to T (T band, 400 to 574 MHz) or 2T (2T band, 546 to 800 MHz, both taps
divided by two).

## Results

RESULTS_TABLE

## Using it

Two commands do all of the set-up (a Python virtual environment in `.venv` with numpy, scipy,
matplotlib and pytest):

| command | what it does |
|---|---|
| `make lock` | the main job: the whole loop on transistors at the typical corner in both bands (lock_t at 480 MHz, loop at 800 MHz), then `doc/lock_transient.png` |
| `make test` | the tests: pytest on the measurement code, then `signoff run signoff/quorum_taps.toml`, whole |

`make curves` runs the line bench at the three corners and redraws `doc/tuning_curves.png`.

The project needs `signoff`, the machine's sign-off command, together with ngspice, the
sky130A PDK and the tools that `signoff help` lists. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which CI prints after every run.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, with the reason for each size beside the device |
| benches/ | ngspice testbenches; `benches/sweeps/` holds the gm/ID and delay sweeps behind the sizes, `benches/behavioural/` the loop on ideal blocks used before the transistor blocks |
| quorum_taps/ | measurement code (phase spacing, static error, delay gain, lock) and plots |
| tests/ | pytest tests; inputs we wrote are in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design failure notes, plots |
