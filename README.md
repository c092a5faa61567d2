# quorum-taps

quorum-taps is a ten-phase delay-locked loop for the transmit clock of a serial link, on SKY130
at 1.8 V. It takes the serializer's 400 to 800 MHz clock and returns ten phases spaced T/10, each
driving 20 fF, for a 10:1 phase-multiplexed serializer. The line is quasi-linear: a bias
generator with three VC-driven branches makes the cell current follow I = A/(B - VC), so the
delay of its five current-starved differential cells is close to linear in VC. A 50 MHz control
block in SystemVerilog measures the input, picks the band, starts the loop and supervises it.

## Block diagram

```
                clk_en (retimed)                         band
                    |                                     |
 clk_in --+--> [clkin] -inp/inn-> [DF]-[D0]-c0-[C1]-c1-[C2]-c2-[C3]-c3-[C4]-c4-[C5]-c5-[D6]
          |                                 |       |       |       |       |       |
          |                                 +-------+-------+-------+-------+---------> 5 x [pmux] -> 10 x [d2s] -> ph0..ph9
          |                                 |               |                       |
          |                              [d2s] tap0      [d2s] dummy tap of c2   [d2s] tap5
          |                                 |    \          |                       |
          |                                 |     +-clk-> [flop] -> harm            |
          |                              [bdiv] ref                              [bdiv] fed
          |                                 +-------------> [pfd] <-----------------+
          |                                                   | up/dn   \ up_wide dn_wide slip
          |                                                 [cp] -- VC -- MIM 0.5 pF
          |                                                   |          \
          |                                                [iref]      [biasgen] --> vbn/vbp to every cell
          +--> [clkbuf] --> [presc] --> presc_clk
                                            |
      up_wide dn_wide slip harm presc_clk --+--> [dll_ctrl, 50 MHz] --> clk_en preset run band freeze
```

DF and D0 are the two front dummy cells and D6 the end dummy. c0 is the reference tap and c5 the
feedback tap, so the loop sets cells 1 to 5 to T (T band, 400 to 574 MHz) or 2T (2T band, 546 to
800 MHz, both taps divided by two). The harmonic check samples c2 at c0's rising edge: high in a
true 2T lock, low in a true T lock, so a lost divider pairing that settles at the wrong multiple
is seen and restarted. Every tap buffer carries the same flip-flop input load.

## Input clock

Even phases come from the input's rising edge and odd phases from its falling edge, so the IP
needs a 50% input. The odd phases move with the input's high time, by about 1.5 ps per ps at the
outputs (spacing_nominal bench, tt), and clkin itself adds at most 3 ps of duty distortion. The benches that judge lock and spacing drive clk_in from a 50 ohm
source with equal 40 ps edges and print the duty at the pin (-0.03 to -0.04 ps in the tt loop
runs).

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated in ngspice with
the kit's models, or from the phase-domain model where the row says so. The run that made each
figure is named under the table. A row that is missed stands in `signoff/pending` with its
reason.

| row | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| lock in the T band at 480 MHz (lock_typical) | 1 | 1 | | | lock_t, schematic |
| lock in the 2T band at 800 MHz (lock_every_corner) | 1 | 1 | 0 | 1 | loop, schematic |
| static error (ps) | at most 25 | 1.75 | no figure | 0.99 | loop, schematic |
| power at 800 MHz (mW) | at most 8 | 5.13 | | | loop, schematic |
| supply jitter, 18 mV at 50 MHz (ps pp) | at most 40 | 1.40 | no figure | 12.7 | loop, schematic |
| spacing in lock at 800 MHz (ps, stretch) | at most 15 | 3.88 | no figure | 7.53 | loop, schematic |
| T band top (MHz), over codes 0 to 3 | at least 574 | 624 | 471 | 825 | line, schematic |
| T band bottom (MHz), over codes 0 to 3 | at most 400 | 293 | 281 | 306 | line, schematic |
| 2T band top (MHz), over codes 0 to 3 | at least 800 | 985 | 796 | 1240 | line, schematic |
| 2T band bottom (MHz), over codes 0 to 3 | at most 546 | 470 | 450 | 446 | line, schematic |
| gain ratio, VC 0.3 to 1.5 V, worst code | at most 3 | 19.0 | 6.27 | 2.97 | line, schematic |
| spacing under mismatch at 800 MHz (ps) | at most 15 | 57.6 to 81.5 in 3 of 16 samples; 13 stopped before 2T | | | spacing, schematic |
| lock time from start (input cycles) | at most 400 | no figure | no figure | no figure | model |
| bandwidth over input frequency | at most 0.05 | no figure | no figure | no figure | model |
| model against transistors, settling (%) | at most 20 | 5.7 | no figure | no figure | agree, model and schematic |
| random jitter at 800 MHz (ps rms, stretch, estimate) | at most 3 | 1.89 | no figure | 1.94 | model |
| logic bench failures | 0 | 5 | | | logic, RTL in Icarus |
| logic unknown outputs after reset | 0 | 0 | | | logic, RTL in Icarus |

The own rows hold the budgets of the architecture and the design review on the block benches.

| own row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| node swing, 550 ps cell at 800 MHz (%) | at least 90 | 78.2 | 71.0 | timed out | swing |
| node swing, 806 ps cell at 546 MHz (%) | at least 90 | timed out | timed out | timed out | swing |
| stage rise and fall match, 2T band, worst code (%) | at most 10 | 43.0 | 14.0 | timed out | swing |
| cell delay spread, cells 1 to 5 (ps) | at most 1 | 15.5 | | | line |
| clkin duty distortion (ps) | at most 3 | 0.13 | 0.20 | 0.82 | clkin |
| clkin inp/inn skew (ps) | at most 5 | 0.45 | 1.59 | 2.60 | clkin |
| clkin first pulse error (ps) | at most 5 | 0.13 | 0.35 | 0.05 | clkin |
| output buffer rise minus fall (ps) | at most 15 | 9.3 | 10.6 | 12.9 | d2s |
| pump up/down mismatch (%) | at most 5 | 1.58 | 1.54 | 1.05 | cp |
| pump trim gap while VC slews (mV) | at most 40 | 28.6 | 32.0 | 23.6 | pump_slew |
| VC current at 125 C (nA) | at most 1 | 0 | 0 | 0 | biasgen (the models carry no gate current) |
| bias generator current (uA) | at most 170 | 97.5 | 78.4 | 129 | biasgen |
| band divider at 800 MHz and 1 GHz | 1 | 1 | 1 | 1 | bdiv |
| prescaler at 1.2 GHz | 1 | 1 | 1 | 1 | presc |
| detector reset pulse (ps) | 100 to 150 | 118 | 148 | 95 | pfd |
| up to dnb drive skew (ps) | at most 1 | 1.44 | 4.76 | 3.60 | pfd |
| slip latch | 1 | 1 | 1 | 1 | pfd |
| VC comparator trip error (mV) | at most 30 | 1.96 | 24.7 | 20.2 | vccmp |
| VC comparator decision at 5 mV (ns) | at most 10 | 0.47 | 0.59 | 0.36 | vccmp |
| VC comparator kick on VC (mV) | at most 1 | 0.31 | 0.22 | 0.47 | vccmp |
| VC comparator supply current (uA) | at most 10 | 2.37 | 2.05 | 2.87 | vccmp |

Runs: the line, swing and vccmp figures come from the clean-clone CI run of commit 4388402
(`.ci/run`, 8 cores, `signoff run signoff/quorum_taps.toml`). In that run the lock_t and loop
benches stopped at their 30-minute limit at every corner on a loaded host, and the swing bench
at its 10-minute limit (before its 546 MHz point at every corner, before any figure at ff), so the loop rows above still give the previous CI run's figures at
code 2 and the Status section gives this session's separate loop runs. The two loop benches now
have an hour each and swing half an hour; no CI run has checked that yet. The model rows are described under Status.

## Range code

The line covers each band at a corner through a 2-bit range code. Three switched legs on the bias
generator's summing diode scale the current that the cells mirror to about 0.65, 0.8, 1 and 1.3
of the code-2 current. The control block picks the starting code from the frequency count, and
after a lock timeout two clocked comparators on VC (trips at VDD - 0.45 V and 0.35 V) tell it
whether the line is too slow or too fast at that code. It steps only when two successive
timeouts give the same reading, so an overshoot, a long acquisition or a lost pairing cannot
move the code (doc/control.rst). The code found is kept for each band.

| code | rng2 rng1 rng0 | current, share of code 2 |
|---|---|---|
| 0 | 0 0 0 | about 0.65 |
| 1 | 0 0 1 | about 0.8 |
| 2 | 0 1 1 | 1 |
| 3 | 1 1 1 | about 1.3 |

The line, swing and model benches measure every code. The transistor loop benches set the code
through the register override at the code where the search settles: code 2 for lock_t at
480 MHz, and at 800 MHz code 3 at tt and ss and code 2 at ff, where code 3 leaves VC at 0.27 V
under the low comparator (separate run, schematic). The comparators are built and benched but
not yet on the top level, so the loop benches hold their readings low.

## Status

The model at tt locks at every band edge at the control block's code, in at most 110 input
cycles, with a bandwidth of at most 0.0144 of the input frequency (model bench at tt, this
session's separate run). The 2T band at 546 MHz on code 0 overshoots by 15.3%, above the 10%
that a start from VDD may take, and the bench prints the gain at which each edge would reach
10% (doc/model.rst). At ss the T band reaches only about 480 MHz at any code, so the control
block falls back to the 2T band at 574 MHz. The cell's intrinsic delay with its starving devices
fully on is the limit there (doc/failures/line.md). The random-jitter figure is an estimate from
.noise and delay sensitivities, split by source in `doc/jitter_by_source.png` (`make jitter-plot`).

The loop locks on transistors in both bands at the typical corner, with its start-up sequence
taken from the control block's RTL through d_cosim. At 800 MHz on code 3 it locks 137 input
cycles after the first comparison with a static error of 11.5 ps at VC = 0.70 V, 7.9 ps of
spacing error in lock, 5.11 mW, and 2.24 ps of peak-to-peak jitter with 18 mV of 50 MHz supply
ripple (loop bench, tt, separate run with the code from bench sources, schematic). In the T band
at 480 MHz it locks in 98 cycles with 7.3 ps of static error (lock_t, tt, separate run).

At the slow corner the 2T loop still does not lock. The first pulse after clk_en dies between
c4 and c5, so the feedback divider pairs edges one input period apart and the pump drives VC to
its ceiling with about +1.1 ns of error. A clock gate that stretches the first pulse cured the
pairing on copies but misses the clkin first-pulse row and needs a longer acquisition, so it was
not taken (doc/failures/loop.md). At 800 MHz the line still stops switching beyond a cell of
about 470 ps, short of the 550 ps that the swing row asks for, and its rise and fall delays
differ by up to 43% on code 0. Three redesigns of the cell are recorded in doc/failures/line.md.

![lock transient](doc/lock_transient.png)

VC and the detector's phase error in both bands at tt (lock_t and loop benches, schematic).

## Run times

| run | what | CPU time |
|---|---|---|
| lock_t, tt | about 1,100 transistors, RTL through d_cosim, 660 ns at 40 ps maximum step | 1089 s |
| loop, tt | the same at 800 MHz, 660 ns at 25 ps, then 100 ns at 200 points a cycle with supply ripple | 717 s |
| loop, ss and ff | as above | 670 s (ss), 1022 s (ff) |
| agree, tt | the model's block decks, then 300 ns of the transistor loop | 701 s, of which the loop 215 s |
| CI | `.ci/run` on a clean clone of 4388402 with an empty HOME, 8 cores: 94 min 47 s of wall time, SIGNOFF FAIL because lock_t and loop stopped at 30 minutes | 613 CPU-minutes |

CI is three times over the 200 CPU-minutes that we aim at, and its wall time is close to CI's 120 minutes. The per-code line bench (47 CPU-minutes at tt in that run) and the model bench's per-code decks are the new cost, and eight benches side by side roughly double each one's CPU time against a quiet host. Most of the time goes to the model and agree
benches, which measure the line point by point at every corner and run about four times slower
at ff, and to the three loop runs.

The closed-loop benches use trap integration with `reltol=2e-3`, the KLU solver and 50 points a
cycle or more. ngspice cuts the truncation tolerance (trtol) to 1 whenever XSPICE bridges are
present. The loop bench sets it back to the analog default of 7, which halves its run time and
moved its tt figures by 1.4 ps (static error) and 1.2 ps (jitter). lock_t keeps 1, because at 7
its T-band static error moved by 17 ps (doc/failures/loop.md).

## Using it

Two commands do all of the set-up (a Python virtual environment in `.venv` with numpy, scipy,
matplotlib, pytest and cocotb):

| command | what it does |
|---|---|
| `make lock` | the main job: the whole loop on transistors at the typical corner in both bands (lock_t at 480 MHz, loop at 800 MHz), then `doc/lock_transient.png` |
| `make test` | the tests: pytest on the measurement code, the model and the logic bench's parser, then `signoff run signoff/quorum_taps.toml`, whole |

`make crossings` runs the block benches once at the crossings of the supply, temperature and
passive ranges (doc/crossings.md). It is not part of CI.

The project needs `signoff`, the machine's sign-off command, together with ngspice (with its
d_cosim shim for Icarus), the sky130A PDK, Icarus Verilog, Verilator and Yosys. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in `signoff/pending`, which CI prints after every run.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, with the reason for each size beside the device |
| rtl/ | the control block (dll_ctrl), its synchronisers and the d_cosim wrapper used by the loop benches |
| benches/ | ngspice testbenches; `benches/model/` holds the model's block decks, `benches/sweeps/` the gm/ID and delay sweeps behind the sizes, `benches/crossings/` the crossing corners, `benches/behavioural/` the loop on ideal blocks used before the transistor blocks |
| quorum_taps/ | measurement code (phase spacing, static error, delay gain, lock, ripple jitter), the phase-domain model and its benches, the logic bench runner, plots |
| tests/ | pytest tests, the cocotb and reset benches of the logic (tests/logic/), planted faults (tests/faults/); inputs we wrote are in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, control block, model, crossings, design failure notes, plots |
