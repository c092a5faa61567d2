# quorum-taps

quorum-taps is a ten-phase delay-locked loop for the transmit clock of a serial link, on SKY130
at 1.8 V. It takes the serializer's 400 to 800 MHz clock and returns ten phases spaced T/10, each
driving 20 fF, for a 10:1 phase-multiplexed serializer. The line is quasi-linear: a bias
generator with three VC-driven branches makes the cell current follow I = A/(B - VC), so the
delay of its five current-starved differential cells is close to linear in VC. A 50 MHz control
block (not built yet) measures the input, picks the band and supervises the loop.

## Block diagram

```
                clk_en (retimed)                         band
                    |                                     |
 clk_in --+--> [clkin] -inp/inn-> [DF]-[D0]-c0-[C1]-c1-[C2]-c2-[C3]-c3-[C4]-c4-[C5]-c5-[D6]
          |                                 |       |       |       |       |       |
          |                                 +-------+-------+-------+-------+---------> 5 x [pmux] -> 10 x [d2s] -> ph0..ph9
          |                                 |                                       |
          |                              [d2s] tap0                              [d2s] tap5
          |                                 |                                       |
          |                              [bdiv] ref                              [bdiv] fed
          |                                 +-------------> [pfd] <-----------------+
          |                                                   | up/dn   \ up_wide dn_wide slip
          |                                                 [cp] -- VC -- MIM 0.5 pF
          |                                                   |          \
          |                                                [iref]      [biasgen] --> vbn/vbp to every cell
          +--> [clkbuf] --> [presc] --> presc_clk (to the frequency counter)
```

DF and D0 are the two front dummy cells and D6 the end dummy. The second front dummy gives
cell 1 an input edge like the one every other cell sees (doc/failures/line.md). c0 is the
reference tap and c5 the feedback tap, so the loop sets cells 1 to 5 to T (T band, 400 to
574 MHz) or 2T (2T band, 546 to 800 MHz, both taps divided by two).

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated in ngspice with the
kit's models. The table's figures come from the CI run of `signoff run`, with the bench named in
each row.

| row | limit | tt | ss | ff | bench | status |
|---|---|---|---|---|---|---|
| lock in the T band from VC preset (locked) | 1 | 1 | not run | not run | lock_t | met at tt |
| lock in the 2T band at 800 MHz (locked) | 1 | 0 | 0 | 0 | loop | missed |
| T band top (MHz) | at least 574 | 590 | no figure | 761 | line | open at ss |
| T band bottom (MHz) | at most 400 | 395 | no figure | 439 | line | missed at ff |
| 2T band top (MHz) | at least 800 | 952 | no figure | 1127 | line | open at ss |
| 2T band bottom (MHz) | at most 546 | 670 | no figure | 719 | line | missed |
| gain ratio, VC 0.3 to 1.5 V | at most 3 | 2.25 | no figure | 2.51 | line | open at ss |
| cell delay spread, cells 1 to 5 (ps) | at most 1 | 8.3 | not run | not run | line | missed |
| clkin duty distortion (ps) | at most 3 | 0.13 | 0.20 | 0.82 | clkin | met |
| clkin first pulse error (ps) | at most 5 | 0.13 | 0.35 | 0.05 | clkin | met |
| output buffer rise minus fall (ps) | at most 15 | 9.3 | 10.6 | 12.9 | d2s | met |
| pump up/down mismatch (%) | at most 5 | 1.58 | 1.54 | 1.05 | cp | met |
| VC current at 125 C (nA) | at most 1 | 0 | 0 | 0 | biasgen | met (the models carry no gate current) |
| bias generator current (uA) | at most 170 | 97.5 | 78.4 | 129 | biasgen | met |
| detector reset pulse (ps) | 100 to 150 | 118 | 148 | 95 | pfd | missed at ff |
| up to dnb drive skew (ps) | at most 1 | 1.44 | 4.76 | 3.60 | pfd | missed |

Every figure in the table comes from one CI run (`make test` on a clean clone, 8 cores), which
also ran lock_t at tt (locked = 1, 97 cycles). The cell spread row is judged at tt only. At ss
the line post step stops because the delay does not fall monotonically with VC there, so the
band rows have no ss figure. Static error, power, spacing in lock and supply jitter need the
800 MHz loop to lock, and the model, logic and layout rows are not built yet.

In the T band lock (lock_t bench, tt) the IP draws 3.47 mW at 480 MHz and the ten outputs are
spaced within 30.7 ps of T/10. That is twice the 15 ps that the specification asks for at
800 MHz, and we have not yet split it by source. The line bench measures the T band at 480 MHz
and the 2T band at 540 MHz, because at 800 MHz the cell stops switching beyond about 500 ps.

The loop locks on transistors in the T band at the typical corner: from VC preset to VDD at
480 MHz it reaches the 25 ps window 97 input cycles after the first comparison and holds it
for the rest of the run, with a static error of 6.9 ps at VC = 0.98 V (lock_t bench, tt,
schematic, in CI and in a separate `signoff sim` run). The 2T band does not lock yet. At 800 MHz
the loop acquires, but the cell stops switching once its delay passes about 510 to 530 ps, and the
bias lag carries the line past that point on the way into lock (doc/failures/loop.md). Everything not met stands in
`signoff/pending` with its reason.

![lock transient](doc/lock_transient.png)

The plot shows VC and the detector's phase error for both runs (lock_t and loop benches, tt,
schematic, drawn by `make lock`).

### Run times

| run | what | CPU time |
|---|---|---|
| lock_t, tt | 1100 transistors, 480 ns at 40 ps maximum step | 691 s |
| loop, tt | the same at 800 MHz, 400 ns at 25 ps maximum step | 856 s |
| loop, ss and ff (CI) | as above, eight runs sharing the cores | 794 s (ss), 1212 s (ff) |
| CI | pytest and `signoff run`, whole, on 8 cores | 1635 s |

The closed-loop benches use trap integration with `reltol=2e-3` and the KLU solver, at 50 points
a cycle or more. The loop bench meets the 15 minutes a corner that we allow it at tt and ss, but not at ff, where the
fast edges need more time points.

## Using it

Two commands do all of the set-up (a Python virtual environment in `.venv` with numpy, scipy,
matplotlib and pytest):

| command | what it does |
|---|---|
| `make lock` | the main job: the whole loop on transistors at the typical corner in both bands (lock_t at 480 MHz, loop at 800 MHz), then `doc/lock_transient.png` |
| `make test` | the tests: pytest on the measurement code, then `signoff run signoff/quorum_taps.toml`, whole |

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
