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
          |                                                 [cp] -- VC -- MIM 1.25 pF
          |                                                   |          \
          |                                                [iref]      [biasgen] --> vbn/vbp to every cell
          +--> [clkbuf] --> [presc] --> presc_clk
                                            |
      up_wide dn_wide slip harm presc_clk --+--> [dll_ctrl, 50 MHz] --> clk_en preset run band rng freeze
      vc_high vc_low (VC comparators) ------+                        strobe locked swap
```

DF and D0 are the two front dummy cells and D6 the end dummy. c0 is the reference tap and c5 the
feedback tap, so the loop sets cells 1 to 5 to T (T band, 400 to 574 MHz) or 2T (2T band, 546 to
800 MHz, both taps divided by two). The harmonic check samples c2 at c0's rising edge: high in a
true 2T lock, low in a true T lock, so a lost divider pairing that settles at the wrong multiple
is seen and restarted. Every tap buffer carries the same flip-flop input load, and tap5 carries a
dummy clock pin for every flop that tap0 clocks.

## Start-up

The control block stops the line, measures the input, and presets VC to VDD (minimum delay) until
the high VC comparator reads VC near VDD. It then starts the line with the dividers and the
detector still held, so the line fills and runs for at least 8 input cycles before run. The first
pulse into a line at rest is never counted, because at ss and 800 MHz it dies in cell 5.

The divider pairing is built from the feedback side. run, retimed on tap5, opens the feedback
divider's clock gate, so the divider starts on a whole tap5 pulse, and the detector starts on its
first feedback edge. The reference divider then starts on the first tap0 edge after that edge when
the line delay D at VDD reads above T, or on the second when it reads below. Flops clocked by tap0
take that reading while the line fills, through a copy of the capture path. After a harmonic
disagreement or a lock timeout the next start takes the other reading (swap), once per start
sequence. After lock, either window flag stops the pump at once through a gate on the top level
for as long as the flag is set. With the reference stopped in lock no flag sets, because the
flags are flops clocked by the partner's edge, and VC falls to 0 V within about 20 ns
(loop_release in `signoff/pending`). doc/control.rst has the sequence and the registers.

## Input clock

Even phases come from the input's rising edge and odd phases from its falling edge, so the IP
needs a 50% input. The odd phases move with the input's high time, by about 1.5 ps per ps at the
outputs (spacing_nominal bench, tt), and clkin itself adds at most 3 ps of duty distortion. The
benches drive clk_in through 50 ohm. The 800 MHz loop bench uses a saturated sine with 32 ps 10 to
90% edges, because a pulse source's corners cost about a quarter of its time points. lock_t at
480 MHz keeps a pulse source with 40 ps edges, because with the sine one comparison in nine read
24 to 29 ps at trtol 7 (doc/failures/lock_t.md).

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated in ngspice with
the kit's models, or from the phase-domain model where the row says so. All of them come from one
`signoff run signoff/quorum_taps.toml` of commit 1467710 in a working checkout, 8 cores and the
machine to itself, whose runs are under build/signoff/quorum_taps/spec/. A row that is missed
stands in `signoff/pending` with its reason.

The 800 MHz loop rows run at a fixed code written through the register override: code 3 at tt and
ss and code 1 at ff. The control block itself starts 800 MHz on code 1 (256 counts, and the 2T
band takes code 1 from 216), and it keeps that code once the loop locks there, because the search
steps only after a lock timeout of 256 system cycles. So the tt and ss rows describe a code that
the control block does not pick at 800 MHz.

| row | limit | tt | ss | ff | from |
|---|---|---|---|---|---|
| lock in the T band at 480 MHz (lock_typical) | 1 | 1 (87 cycles, 4.2 ps) | | | lock_t, schematic |
| lock in the 2T band at 800 MHz (lock_every_corner) | 1 | 1 (133 cycles) | 1 (177 cycles) | 0 (final error 47.8 ps) | loop, schematic |
| static error (ps) | at most 25 | 5.65 | 10.91 | no figure (no lock) | loop, schematic |
| power at 800 MHz (mW) | at most 8 | 6.10 | 5.48 | | loop, schematic |
| supply jitter, 18 mV at 50 MHz (ps pp, under one ripple period against a fitted line, reads low) | at most 40 | 20.9 | 19.3 | no figure | loop, schematic |
| spacing in lock at 800 MHz (ps, stretch) | at most 15 | 4.17 | 9.14 | no figure | loop, schematic |
| T band top (MHz, from cell delays at a 400 MHz input) | at least 574 | 783.7 | 609.7 | 1035.8 | line, schematic |
| T band bottom (MHz, from cell delays at a 400 MHz input) | at most 400 | 293.7 | 257.4 | 359.1 | line, schematic |
| 2T band top (MHz, from cell delays at a 400 MHz input) | at least 800 | 1211.7 | 1007.7 | 1284.3 | line, schematic |
| 2T band bottom (MHz, from cell delays at a 400 MHz input) | at most 546 | 453.9 | 497.3 | no figure (88.7% at 415 MHz) | line, schematic |
| gain ratio on the line bench's four VC points at 400 MHz, VC 0.3 to 1.5 V, worst code | at most 3 | 1.63 | 1.61 | 1.91 | line, schematic |
| spacing under mismatch at 800 MHz (ps) | at most 15 | no figure (14 of 16 samples 41.4 to 112.8) | | | spacing, schematic |
| lock time from start (input cycles) | at most 400 | 103 | 108 | no figure | model |
| bandwidth over input frequency | at most 0.05 | 0.0090 | 0.0101 | no figure | model |
| model against transistors, settling (%) | at most 20 | no figure | no figure | no figure | agree, model and schematic |
| random jitter at 800 MHz (ps rms, stretch, estimate) | at most 3 | 2.25 | 1.87 | 2.42 | model |
| logic bench failures | 0 | 0 | | | logic, RTL in Icarus |
| logic unknown outputs after reset | 0 | 0 | | | logic, RTL in Icarus |

Supply jitter is judged from 611 to 632 ns, with the ripple starting at 610 ns. The first five
edges of each phase are dropped and the rest are compared with a least-squares line, so about
15 ns of the 20 ns ripple period is left, and the fitted line takes up part of the 50 MHz wander.
The figure therefore reads low against the jitter that a user sees over many ripple periods.

The band edges are read from cell delays with a 400 MHz input. Each edge is the frequency at which
that delay would fill one period (T band) or two (2T band), and the line is then run at the edge's
own frequency only to check its swing. A cell's delay also moves with the input rate (on the cell
before its cross-coupled keepers, an open line at ss on code 3 ran about 20 ps a cell shorter at
800 MHz than at 400 MHz, schematic, build/loopss_open, doc/failures/loop.md), so an edge is where a
400 MHz delay would lock, not exactly where the line locks when it runs at that frequency. The gain
ratio is taken on the line bench's four VC points (0.3 V, 0.8 V, VDD - 0.4 V or 1.15 V at ff, and
1.5 V), each slope a difference across its neighbouring points, so it averages the curve between
them and a finer grid can read higher.

Own rows in the same run: swing_800 90.7/89.57/92.3% and swing_546 no figure/85.7%/no figure
(tt/ss/ff, the trim at tt and ff ended short of the 806 ps cell), rise_fall 49.4/20.6/78.0%,
cell_match 14.1 ps at tt, pump_match at most 1.42%, trim_tracking at most 34.2 mV (ss), detector
reset pulse 119.4/148.2/95.0 ps and up-to-dnb skew 0.73/0.74/0.29 ps. All three faults are caught
(pump_replica_fingers by pump_match, both logic faults by the logic bench). The loop_release
bench, outside CI, paired rightly with the release inside the old wrong-pairing window at tt and
ss, and showed that the fast freeze does not hold VC once the reference stops
(doc/failures/loop.md).

## Range code

The line covers each band at a corner through a 2-bit range code. Three switched legs on the bias
generator's summing diode scale the current that the cells mirror to about 0.65, 0.8, 1 and 1.3
of the code-2 current. A fourth leg, on only at code 0 in the T band, takes code 0 there down to
about 0.45, because the T band runs its cells at twice the 2T band's current and at ff its long
end needs a longer cell than the 2T band's code 0 can run at 400 MHz. The control block picks the starting code from the frequency count, and
after a lock timeout two clocked comparators on VC (trips at VDD - 0.45 V and 0.35 V) tell it
whether the line is too slow or too fast at that code. It steps only when two successive
timeouts give the same reading, so an overshoot, a long acquisition or a lost pairing cannot
move the code (doc/control.rst). The code found is kept for each band.

| code | rng2 rng1 rng0 | current, share of code 2 |
|---|---|---|
| 0 | 0 0 0 | about 0.65 (2T band), about 0.45 (T band) |
| 1 | 0 0 1 | about 0.8 |
| 2 | 0 1 1 | 1 |
| 3 | 1 1 1 | about 1.3 |

The control block starts from a code picked by the frequency count (T band: code 0 below 148
counts, 1 from 148, 2 from 163; 2T band: code 0 below 216, 1 from 216), derived from the line
bench on the present cell at tt and ss and the model's ff figures (doc/control.rst). The
comparators sit on the top level beside the loop capacitor, and the RTL drives the code onto the
line in the transistor loop benches, written through the register override at a fixed code:
code 1 for lock_t at 480 MHz, and at 800 MHz code 3 at tt and ss and code 1 at ff (see Results
for the code that the control block picks at 800 MHz).

## Status

The loop runs on transistors at 800 MHz with its whole start-up sequence, band and range code
taken from the control block's RTL through d_cosim, and locks there at tt and ss. The pump runs
40 uA in the 2T band and 50 uA in the T band on a 1.25 pF capacitor, so its fixed charge per
comparison reads as a small time error. At ff the loop's error moves between about 0 and -25 to
-41 ps every 12.5 ns or so after the acquisition, and the lock sits on the 25 ps limit: one ff run
held it and two did not. The detector's drive was rebuilt to bring the up and dnb skew under 1 ps,
and since then the agree bench's transistor loop settles too slowly to give a figure, and the
fast freeze does not act once the reference stops, because the window flags are clocked by the
partner's edge. The 2T band's long end at ff still has no edge with 90% swing, and the cells'
keepers move a crossing by several ps under mismatch, so spacing has no figure. These are
recorded in doc/failures/cell.md, loop.md, model.md and spacing.md.

![lock transient](doc/lock_transient.png)

VC and the detector's phase error in both bands at tt (lock_t and loop benches, schematic, from
the committed plot's runs of the first cell; `make lock` redraws it).

## Run times

Clean-clone CI run of a2481ee (`CI=true bash .ci/run`, empty HOME, 8 cores, ../shared beside it):
green, SIGNOFF OPEN with 25 of 41 spec items passed, the same items as the signoff run of 1467710
that the results above come from, in 52 min of wall time and 307 CPU-minutes (18,430 s user, 102 s
system). That is over the 45 minutes and 200 CPU-minutes that CI must stay under (ci_budget in
`signoff/pending`). CPU minutes of each simulator run in that CI run, from `.ci/cpu`'s records:

| bench | tt | ss | ff |
|---|---|---|---|
| loop | 23.6 | 20.8 | 42.3 (no lock) |
| lock_t | 24.1 | | |
| line | 14.6 | 14.8 | 17.5 |
| model | 11.5 | 9.1 | 23.3 |
| agree | 13.5 | 11.4 | 25.6 (no figure) |
| spacing, 16 samples | 15.3 | | |
| swing | 4.5 | 2.6 | 7.8 |
| logic, biasgen, vccmp, bdiv_start, the faults and the small block benches | about 23 in all | | |

At ff the loop takes 1.6 times the CPU of tt for each simulated nanosecond, all of it in Newton
iterations (doc/failures/loop.md). The line and model benches step at 20 ps at ff, where a 50 ps
step doubled the iterations a point. The closed-loop benches use trap integration with
`reltol=2e-3`, the KLU solver and 50 points a cycle (the ripple window too, see ripple_step in
`signoff/pending`). The XSPICE bridges cut trtol to 1, and every loop bench sets it back to 7
(doc/failures/lock_t.md).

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
