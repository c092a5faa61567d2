Phase-domain model
==================

The model (``quorum_taps/model.py``) follows the loop edge by edge. Every input edge enters the
line at c0 and leaves c5 once it has crossed five cells at the delay of the moment. The band
dividers and the start-controlled detector pair the edges, and the pump charges the loop
capacitor while up or down is high. The line sees VC through a first-order lag, which stands for
the bias and trim settling that made the first T-band lock overshoot. Its parameters come from
short decks of the blocks at the corner being judged (``quorum_taps/blocks.py``), so a change
in a circuit reaches the model rows at the next run.

Equations
---------

With the cell delay :math:`d(v)` of the band and :math:`v_L` the VC that the line sees, an edge
that enters at :math:`t_0` leaves c5 at the :math:`t_1` for which

.. math::

   \int_{t_0}^{t_1} \frac{dt}{5\,d(v_L(t))} = 1,
   \qquad
   \tau \frac{dv_L}{dt} = v_C - v_L .

The detector raises up on a reference edge and down on a feedback edge, and clears both one
reset pulse :math:`t_{rp}` after the later of the two. An edge that arrives during that reset
is lost, which is the detector's dead time. While the pump is on,

.. math::

   C \frac{dv_C}{dt} = I_{up}(v_C)\,u(t) - I_{dn}(v_C)\,n(t) - I_{leak},

so a comparison with error :math:`e = t_{fed} - t_{ref}` moves VC by about
:math:`I |e| / C`, plus :math:`(I_{up} - I_{dn})\,t_{rp}/C` from the reset pulse. After run rises
the first reference edge is ignored, so feedback edge n meets reference edge n+1 (T band) or n+2
(2T band). A cell longer than 0.88 of the half period stops the line and its edges are dropped.

The line's curve depends on the range code as well as the band. A code change acts on the bias
nodes as VC does, so the model carries it through the same lag: the delay the line has is each
code's curve weighted by how far the bias has moved towards that code, and the weights relax
towards the new code with the lag's time constant. ``PhaseLoop.code`` may be set at any time;
``acquire`` starts with the code already settled, since the control block sets it before preset
falls.

Near lock the loop is first order and sampled, with per-comparison gain
:math:`G = \bar I K_{dl} / C`, where :math:`K_{dl}` is the gain of the five cells in s/V at the
lock point. We take the closed-loop bandwidth from

.. math::

   H(z) = \frac{G z^{-1}}{1 - (1 - G) z^{-1}},

evaluated at the comparison rate (f in the T band, f/2 in the 2T band) and divided by the input
frequency, with the larger of the two pump currents. For example G = 0.27 at f and G = 0.46 at
f/2 both give a bandwidth of f/20.

Parameters
----------

Every parameter is read from ngspice at the corner's process, supply and temperature. The decks
are templates in ``benches/model/`` that include the corner's ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, with vcdl and dll from ``circuits/``.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Parameter
     - How it is measured
     - Deck
   * - ``delay_t``, ``delay_2t``
     - One row per range code, 0 to 3. Cell delay from c0 to c5 over five, each point run from
       its own operating point at 400 MHz and fitted to its settled value. Code 2 is measured at
       VC from 0.3 V to VDD in 0.1 V steps. Other codes are measured at 0.5, 0.9, 1.3 V and VDD
       only, and carried onto the full grid as their ratio to code 2, interpolated linearly in
       VC and held below 0.5 V. A code that is not measured stays a row of nan.
     - ``line.spice``: vcdl fed through clkin, with its muxes and tap loads
   * - ``lag``
     - First-order fit to the cell delay after a VC step from 1.05 V to 0.95 V in the T band at
       code 2
     - ``line.spice``, T band
   * - ``i_up_*``, ``i_dn_*``
     - Pump held up or down, DC, VC swept over the same grid, both bands
     - ``blocks.spice``
   * - ``leak``
     - Current drawn from VC by the frozen pump and the bias generator, worst over 0.3 V to
       VDD - 0.4 V
     - ``blocks.spice``
   * - ``reset_pulse``
     - Width of the lagging output's pulse at the third comparison
     - ``blocks.spice``
   * - ``c_loop``
     - AC current into the capacitor lines of dll from vc to vss
     - ``blocks.spice``

Note that the bias nodes move once the cells start switching, and settle over 6 to 30 ns. A point
read straight after the operating point would come out up to 90 ps short in the 2T band, so each
point runs 35 ns (T band) or 70 ns (2T band) and we fit an exponential to it, leaving out the
first four edges. Neighbouring edges are averaged first, because at the fast corner alternate
edges differ by a few ps. A fit that leaves more than 2 ps rms, or a run that ends more than 5%
short of its fitted value, stops the bench.

The other codes cost CPU time, so the model bench measures in each band only the codes that the
control block picks at that band's edges (codes 1 and 3 in the T band, codes 0 and 3 in the 2T
band, where code 0 also serves 574 MHz when the T band falls back to the 2T band). If the search
steps an edge to a code that has not been measured, the bench runs that code's deck then and
prints that it did. The option ``--every-code`` of ``python3 -m quorum_taps.agree model``
measures all four codes in both bands, and the typed-in figures below were made that way.
The coarse grid leans on the codes sharing the shape of their curves, since a code only scales
the bias current. A sweep of all four codes at 0.2 V steps, made while the range code was added and
not kept as a bench, showed the ratio to code 2 moving smoothly but by up to 0.3 over VC; four
points reproduced it within about 5%, which is the accuracy to expect of the other codes' curves
between the measured points. Shorter 2T points do not save time safely: at 50 ns the code-1
point at 0.3 V ended 58 ps short of its fit at tt (``build/model_run_tt``), so every 2T point
keeps 70 ns. The coarse grid starts at 0.5 V because at 0.3 V in the 2T band code 0 is close to
stopping, and its edges scatter so much that the settling fit left 2.2 ps rms at tt
(``build/model_run_tt2``). The control block keeps VC above 0.35 V in any case.

The cell delay depends on the input frequency as well as on VC. In two single-point runs of the
line deck at VC = 1.3 V in the 2T band (tt, 60 ns each) a cell settled to 484 ps at 400 MHz and
to 439 ps at 800 MHz. The model bench therefore takes its curves at 400 MHz, below every point's
lock frequency, and the agreement bench takes them at the input frequency of its own loop run.

Random jitter estimate
----------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the random
jitter at 800 MHz is an estimate, made at the 2T lock point from three ``.noise`` runs
(``noise.spice``):

* Cells. One stage of each kind (stage 1 pulling down, stage 2 pulling up) is held mid-swing
  through a noiseless resistor on a copy of the bias. The charge noise that its current delivers
  over half a cell delay, from f/20 upwards, divided by the current gives the stage's jitter, and
  ten stages add in power.
* Bias generator. The noise at vbn, with every cell gate of vcdl on it, is referred to VC with
  the DC gain and turned into delay with the line's gain, from f/20 to f/2.
* Pump. The up and down currents' charge noise over one reset pulse moves VC every comparison,
  and the loop filters it by :math:`1/\sqrt{1 - (1 - G)^2}`.

The row is judged on the root sum of squares. No impulse sensitivity is simulated: the stage
windows stand in for it.

Benches
-------

Both are command benches in ``signoff/quorum_taps.toml`` with every leaf block in ``cell``.

``model`` measures the parameters and starts the model at the four band edges, 400 and 574 MHz
in the T band and 546 and 800 MHz in the 2T band. Each edge runs at the code the control block
picks from its count (count = 0.32 f in MHz; T band: below 142 code 1, 142 to 169 code 2, 170
and up code 3; 2T band: below 195 code 0, 195 to 221 code 1, 222 to 244 code 2, 245 and up code
3). Where the line cannot lock at that code, the bench steps one code towards the frequency, as
the VC comparators would, and prints the code each edge used. It prints the gain, bandwidth,
overshoot and lock time of each edge, and ``gain_cap``, the G at which that start-up overshoots
by 10%. The cap is found by scaling both pump currents, so the line, the lag and the start error
stay as measured, and it is a figure for the design rather than a limit. It then prints
``lock_cycles`` (lock being an error within 25 ps for 100 comparisons, counted in input cycles
from the first compared edge), ``bw_ratio`` and ``overshoot_pct``, each the worst of the four
edges. An edge that no code reaches leaves
these unprinted, so their rows fail, and the bench prints how far the band does reach. Where the
T band cannot reach 574 MHz, the control block falls back to the 2T band, and the bench prints
that start-up as separate figures with the suffix ``_in_2t``. ``rj_ps`` is estimated at 800 MHz
in the 2T band at the code found for that edge. ``cpu_s`` is the CPU time of the ngspice decks
and ``model_cpu_s`` that of the script, model runs included.

``agree`` measures the blocks and the T band's line at code 2 only, at the loop's input
frequency, and starts the transistor loop (``loop.spice``, the dll with the drivers of the loop
bench, at code 2) 300 ps short of lock by the model's curve, with ``.ic`` on the loop capacitor
and preset low. Where the line cannot get that short at the corner it starts 300 ps long
instead. The run lasts 300 ns after clk_en, and the model starts from the same VC. Each settling
time runs from the first comparison until the detector error stays within 25 ps, and it must
then stay there for at least 30 comparisons. The bench prints ``settle_error_pct`` as
``100 * abs(t_model - t_transistor) / t_transistor``, with both times and the transistor run's
CPU time. Frequency, band and offset are options of ``python3 -m quorum_taps.agree agree``; the
configuration runs the T band at 440 MHz.

Results
-------

The tt figures come from one ``signoff sim`` run of the model bench at tt on the schematic
blocks (``build/model_tt``), which measured codes 1 and 3 in the T band and codes 0 and 3 in the
2T band. The ss figures come from a run that measured every code (``build/model_ss``). That run
predates ``gain_cap``, so its caps were computed afterwards from the parameters it saved
(``loop_parameters.json``), with the bench's own function.

.. list-table:: Model bench, every band edge (schematic blocks)
   :header-rows: 1
   :widths: 22 10 17 17 17 17

   * - Figure
     - Corner
     - T, 400 MHz
     - T, 574 MHz
     - 2T, 546 MHz
     - 2T, 800 MHz
   * - Code used (the control block's)
     - tt
     - 1
     - 3
     - 0
     - 3
   * - G
     - tt
     - 0.049
     - 0.025
     - 0.165
     - 0.079
   * - G at 10% overshoot (``gain_cap``)
     - tt
     - 0.093
     - 0.054
     - 0.139
     - 0.088
   * - Bandwidth (f)
     - tt
     - 0.0080
     - 0.0040
     - 0.0144
     - 0.0065
   * - Overshoot (%)
     - tt
     - 0.4
     - 0.0
     - 15.3
     - 7.2
   * - Lock from start (input cycles)
     - tt
     - 59
     - 98
     - 66
     - 110
   * - Code used (the control block's)
     - ss
     - 1
     - none reaches 574 MHz, 0 in the 2T band
     - 0
     - 3
   * - G
     - ss
     - 0.041
     - 0.153 (2T)
     - 0.159
     - 0.035
   * - G at 10% overshoot (``gain_cap``)
     - ss
     - 0.072
     - 0.105 (2T)
     - 0.106
     - 0.004
   * - Bandwidth (f)
     - ss
     - 0.0067
     - 0.0133 (2T)
     - 0.0139
     - 0.0029
   * - Overshoot (%)
     - ss
     - 1.3
     - 20.3 (2T)
     - 20.7
     - 15.2
   * - Lock from start (input cycles)
     - ss
     - 75
     - 110 (2T)
     - 110
     - 132

At tt every edge locks at the code the control block picks, so ``lock_cycles`` (110) and
``bw_ratio`` (0.0144) are printed and meet their limits. The lag came out at 16.9 ns and the loop
capacitor at 0.512 pF. At ss the T band reaches only 276 to 484 MHz over the four codes, so the
574 MHz edge has no figure in its own band and the two rows are not printed. The ss figures in
the 574 MHz column are that edge's start-up in the 2T band, which the bench prints with the
suffix ``_in_2t``. The lag at ss is 21.7 ns. The ff corner has no figures yet (next section).

The 2T band at 546 MHz on code 0 overshoots by 15.3% at tt and 20.7% at ss, beyond the 10% that
acquisition from VDD may take, and its G is above the cap at both corners (0.165 against 0.139,
0.159 against 0.106). The ss start-up at 574 MHz in the 2T band, also on code 0, is over its
cap as well (0.153 against 0.105). The other edges are under their caps, except 800 MHz at ss.
There the
start error is only 56 ps, because code 3 at VDD is just 11 ps a cell short of 500 ps, and the
loop settles to +8.4 ps, the static error from the pump's up and down currents (33.8 and
35.8 uA at the lock point) over the reset pulse. That static error is 15% of the start error
whatever the pump current, so the cap printed there (0.004) only reflects a loop too slow to
settle within the 2000 cycles of the run. We read it as a static error and not as a lag
overshoot.

Two changes would bring the 546 MHz edge under 10%, and both are design decisions that have not
been made. Scaling the 2T band's pump current in the model gives 8.5% at tt with 0.8 of the
present current, but ss needs 0.6 of it (7.7% at 546 MHz, 7.3% at 574 MHz in the 2T band), and
with 0.6 the slowest 2T lock is 210 cycles (800 MHz at ss), inside 400. Picking code 1 at
546 MHz instead of code 0 gives 9.4% at tt but 12.8% at ss, so a code change alone is not
enough. Finding and removing the slow element in the lag would help every edge at once.

The random jitter estimate at 800 MHz on code 3 is 1.59 ps from the cells, 0.85 ps from the
bias generator and 0.27 ps from the pump, 1.83 ps in all at tt, and 1.53 ps at ss. The plot is
made from the tt run by ``make jitter-plot``.

.. image:: jitter_by_source.png

The tt run spent 2213 CPU seconds in ngspice and 28 s in the script, on a host shared with
other ngspice runs. The code-2 decks with the blocks and noise decks, which are the one-code
bench, took 1523 s of it and the four coarse decks 690 s, so measuring only the edge codes costs
1.45 times the one-code bench in the same run. The earlier run that measured every code at tt
took 2.2 times. The absolute figure is well above the 455 s that the one-code bench took on a
quieter host, so CPU seconds from different runs should not be compared directly.

Fast corner
-----------

The ff figures are not in this document yet. A run of the bench's script by hand at ff stopped on
the PDK's BSIM parameter check in the pump (Dsub negative in ``XMTN0``), but that run lacked the
kit's ngspice initialisation (``ngbehavior=hsa`` and ``ng_nomodcheck``), which every ``signoff``
run loads. With it the same pump deck runs at ff, as the cp bench does, so this was not a fault
of the pump. The ff line decks are the slowest of the three corners, so the bench's time limit
is 75 minutes, with up to an hour for any one deck. A run of every code at ff
(build/model_every_ff) stopped when its 2T code-2 deck passed the earlier 1500 s limit on a
loaded host.

Typed-in figures
----------------

``design_parameters`` gives the model's parameters without ngspice, for the control block's
bench. Its tables are typed in from model bench runs that measured every code: tt from
``build/model_run_tt3`` and ss from ``build/model_ss``. The tt run of the present bench
(``build/model_tt``) reproduces the tt table's figures to within 0.1 ps.

Agreement with the transistor loop
----------------------------------

The agreement bench now measures only the T band's line at code 2, at the loop's input
frequency, with the blocks deck. At tt and 440 MHz (``build/agree_tt``) the model settled in
118.2 ns and the transistor loop in 123.1 ns from -300 ps and -324 ps, a
``settle_error_pct`` of 4.0. The bench took 1041 CPU seconds, 434 of them in the transistor
loop run, on the same shared host as the model bench.

The figures below were measured before the range code, when the bench still swept both bands.

.. list-table:: Agreement bench, T band
   :header-rows: 1
   :widths: 16 26 12 12 12 12 10

   * - Corner
     - Run
     - Start error, model / transistors (ps)
     - Settling, model (ns)
     - Settling, transistors (ns)
     - ``settle_error_pct``
     - Loop CPU (s)
   * - tt, 440 MHz
     - ``build/model_agree_tt2``
     - -300 / -323
     - 120.5
     - 127.7
     - 5.7
     - 247
   * - tt, 480 MHz
     - ``build/model_agree_tt1``
     - -300 / -302
     - 137.5
     - 137.9
     - 0.3
     - 248
   * - ss, 440 MHz
     - ``build/model_agree_ss4``
     - +300 / +289
     - 148 (from the saved record)
     - none
     - not printed
     - 233
   * - ff, 440 MHz
     - ``build/model_agree_ff``
     - -300 / -341
     - 148 (from the saved record)
     - none
     - not printed
     - 626

At ss the transistor loop settles to a static error of +31 ps and never comes within 25 ps, so
the bench stops without a figure, while the model settles to +1 ps. Measured to within 25 ps of
each loop's own final error instead, the two settle in 161 ns and 148 ns (8%). At ff the
transistor loop follows the model down to about -80 ps in the first 100 ns and then wanders
between -38 and -64 ps to the end of the run, so it has no settling time either. Its bench took
37 CPU-minutes, 10 of them in the loop run, because the line decks run about four times slower
at ff than at tt. The tt run at
480 MHz was made with an earlier settling fit, before neighbouring edges were averaged and the
first four edges dropped. At tt the transistor loop ends at -13 ps (440 MHz) against the
model's +0.5 ps.
