Phase-domain model
==================

The model (``quorum_taps/model.py``) follows the loop edge by edge. Every input edge enters the
line at c0 and leaves c5 once it has crossed five cells at the delay of the moment. The band
dividers and the detector pair the edges, and the pump charges the loop capacitor while up or
down is high. The line sees VC through a first-order lag, which stands for the settling of the
bias generator and the cells' bias nodes. Its parameters come from short decks of the blocks at
the corner being judged (``quorum_taps/blocks.py``), so a change in a circuit reaches the model
rows at the next run.

Equations
---------

With the cell delay :math:`d(v)` of the band and code, and :math:`v_L` the VC that the line sees,
an edge that enters at :math:`t_0` leaves c5 at the :math:`t_1` for which

.. math::

   \int_{t_0}^{t_1} \frac{dt}{5\,d(v_L(t))} = 1,
   \qquad
   \tau_B \frac{dv_L}{dt} = v_C - v_L ,

where :math:`\tau_B` is the lag of band B. The detector raises up on a reference edge and down on
a feedback edge, and clears both one reset pulse :math:`t_{rp}` after the later of the two. An
edge that arrives during that reset is lost, which is the detector's dead time. ``up_wide`` is
set when the feedback edge comes more than :math:`w_{up}` after the reference edge, and
``dn_wide`` when it comes more than :math:`w_{dn}` before it. While the pump is on,

.. math::

   C \frac{dv_C}{dt} = I_{up}(v_C)\,u(t) - I_{dn}(v_C)\,n(t) - I_{leak},

so a comparison with error :math:`e = t_{fed} - t_{ref}` moves VC by about
:math:`I |e| / C`, plus :math:`(I_{up} - I_{dn})\,t_{rp}/C` from the reset pulse. An input edge
is dropped, and never reaches c5, when the cell delay is longer than the stop share
:math:`s_B` of the half period, or when VC lies below a curve that ended where the line stopped.

The line's curve depends on the range code as well as the band. A code change acts on the bias
nodes as VC does, so the model carries it through the same lag: the delay the line has is each
code's curve weighted by how far the bias has moved towards that code.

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
``$SIGNOFF_NETLIST``, with vcdl and dll from ``circuits/``. The line deck runs in ngspice's pipe
mode, so the script picks each point from the ones before it and steps VC during a paused run.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Parameter
     - How it is measured
     - Deck
   * - delay curves
     - Cell delay from c0 to c5 over five, at each band edge's own input frequency and at the
       code it runs on. Each point runs from its own operating point and is fitted to its
       settled value (next paragraph). The search takes VDD and VDD - 0.4 V, then heads for the
       lock delay with the curve's slope until two points at most 0.2 V apart bracket it, then
       goes on, at most 0.2 V a step, until the delay lies 15% of the start error past lock or
       the curve has flattened (a step adds less than a fifth of the delay a step adds across
       lock). Where the slope puts lock below the grid, the next point is the bottom of VC, which
       tells at once whether the code can reach lock. Seven points at most.
     - ``line.spice``: vcdl fed through clkin, with its muxes and tap loads
   * - ``lag_t``, ``lag_2t``
     - One-pole fit to the cell delay after a VC step across lock, made at the end of the last
       point's own run, from that point to the nearest point on the other side of lock. Both
       ends come from their own operating points, and what is left of the first point's
       settling is taken off. T band at 400 MHz, 2T band at 800 MHz. DR29 asks for under 40 ns.
     - ``line.spice``
   * - ``stop_2t``
     - Cell delay over the half period of the longest edge that crossed the line in a record
       where the line stopped, either at a point of a curve or with VC stepped down 50 mV every
       8 ns below the 546 MHz curve. The share depends on the frequency, so each edge's model
       takes only its own curve's. The T band switches down to the bottom of VC, so it has no
       stop point, and the bench prints its longest cell against the half period.
     - ``line.spice``
   * - ``window_up``, ``window_dn``
     - The detector of the pfd bench, driven with comparisons whose lead steps from 20 to 97 ps
       with the reference ahead, then with the feedback ahead; each window lies halfway between
       the largest lead that left its flag clear and the smallest that set it
     - ``blocks.spice``
   * - ``i_up_*``, ``i_dn_*``
     - Pump held up or down, DC, VC over the grid, both bands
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

The bias nodes move once the cells start switching and settle over 5 to 30 ns, slowest in the 2T
band at low VC, so a point read straight after the operating point would come out up to 90 ps
short. Each point runs 30 ns (T band) or 35 ns (2T band) and we fit an exponential to it, leaving
out the first four edges and the first 8 ns. The point is taken once the fit's time constant is a
quarter of the record or less, or once two fits 10 ns (T) or 15 ns (2T) apart agree within 3 ps,
and otherwise it runs on to 50 ns or 65 ns. Neighbouring edges are averaged first, because at the
fast corner alternate edges differ by a few ps. A fit that leaves more than 4 ps rms, or that
ends more than 5% short of its fitted value, leaves the point out, and the search goes round it.
Only a point where the line does not switch, or a failed point just above one, ends a curve at
the stop.

The cell delay depends on the input frequency as well as on VC, so each edge is measured at its
own frequency.

Random jitter estimate
----------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the random
jitter at 800 MHz is an estimate, made at the 2T lock point from ``.noise`` runs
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

Both are command benches in ``signoff/quorum_taps.toml`` with every leaf block in ``cell``. Each
runs one ngspice process at a time.

``model`` measures the blocks and one curve for each of the four band edges, 400 and 574 MHz in
the T band and 546 and 800 MHz in the 2T band, each at the code the control block picks from its
frequency count (the range code table of the control block's document). Where the line cannot
lock at that code, the bench measures the next code towards the frequency, as the VC comparators
would step, and prints the code each edge used. Where the T band cannot reach 574 MHz, the
control block falls back to the 2T band, and the bench prints that start-up as separate figures
with the suffix ``_in_2t``. The model then starts at each edge as the control block starts the
loop: VC preset to VDD, clk_en, and run 40 ns later, with the feedback-side start of
``quorum_taps/startup.py``. It prints each edge's gain, bandwidth, overshoot and lock time, and
``gain_cap``, the G at which that start-up overshoots by 10%, found by scaling both pump
currents. Then ``lock_cycles`` (lock being an error within 25 ps for 100 comparisons, counted in
input cycles from the first compared edge), ``bw_ratio`` and ``overshoot_pct``, each the worst of
the four edges. An edge that no code reaches leaves these unprinted, so their rows fail.
``rj_ps`` is estimated at 800 MHz in the 2T band at the code found for that edge. ``cpu_s`` is the
CPU time of the ngspice decks and ``model_cpu_s`` that of the script.

``agree`` measures the blocks and one curve at the loop's own frequency and code (520 MHz, T band,
code 1 in the configuration), far enough to reach lock and the start point, with the lag step.
Where the line cannot lock at that code, it steps a code as the model bench does.
It then runs the whole dll on transistors (``loop.spice``, with the drivers of the loop bench)
from ``.ic`` on the loop capacitor at the VC where the model's curve is 300 ps short of lock, and
the model from the same VC. Both follow the start-up order: clk_en at 2 ns, run ten input cycles
later, preset, freeze, locked and the comparator strobe low, and the model carries the
feedback-side start of ``quorum_taps/startup.py``. Each settling time runs from the first
comparison until the detector error stays within 25 ps, and it must then stay there for at least
30 comparisons. The transistor run first stops a fifth past the model's settling time plus those
30 comparisons, and is lengthened 20 ns at a time up to 300 ns. The bench prints
``settle_error_pct`` as ``100 * abs(t_model - t_transistor) / t_transistor``, with both times
and the transistor run's CPU time. Where the line cannot get 300 ps short of lock it starts 300 ps
long instead.

``python3 -m quorum_taps.agree table``, run by hand with a corner's ``SIGNOFF_*`` settings,
measures every code in both bands at 400 MHz at 0.3, 0.6, 0.9, 1.2 V and VDD, with a lag step
at code 2 in each band and the blocks, and writes ``typed_figures.json`` for the figures below.

Results
-------

On the present pump (40 uA in the 2T band, 50 uA in the T band, 1.25 pF) the model bench of the
signoff run of 1467710 gives a lock time of 103 cycles at tt and 108 at ss, a bandwidth of at most
0.0090 and 0.0101, and a random jitter estimate of 2.25, 1.87 and 2.42 ps at tt, ss and ff. At ff
no 2T code reaches 546 MHz, so neither row is printed there. The table below is from the earlier
runs named under it and has not been redone on the present pump.

Every figure below is from the model with parameters from the schematic blocks, with the present
cell, the bias generator with its T-band leg at code 0, and the pump of 25 uA (T) and 20 uA (2T)
on a 0.64 pF loop capacitor, one ``signoff sim`` run a corner (``build/logic2/model_tt3``,
``model_ss3`` and ``model_ff3``).

.. list-table:: Model bench, every band edge (schematic blocks, present cell, pump and capacitor)
   :header-rows: 1
   :widths: 24 10 16 16 17 17

   * - Figure
     - Corner
     - T, 400 MHz
     - T, 574 MHz
     - 2T, 546 MHz
     - 2T, 800 MHz
   * - Code used
     - tt
     - 0
     - 2
     - 0
     - 1
   * - G
     - tt
     - 0.053
     - 0.032
     - 0.065
     - 0.050
   * - G at 10% overshoot (``gain_cap``)
     - tt
     - 0.239
     - 0.176
     - 0.133
     - 0.108
   * - Bandwidth (f)
     - tt
     - 0.0086
     - 0.0051
     - 0.0054
     - 0.0041
   * - Overshoot (%)
     - tt
     - 0
     - 0
     - 0.8
     - 0.5
   * - Lock from start (input cycles)
     - tt
     - 65
     - 109
     - 64
     - 84
   * - Code used
     - ss
     - 0
     - 2
     - 0
     - 1
   * - G
     - ss
     - 0.057
     - 0.022
     - 0.060
     - 0.051
   * - G at 10% overshoot (``gain_cap``)
     - ss
     - 0.171
     - 0.149
     - 0.132
     - 0.104
   * - Bandwidth (f)
     - ss
     - 0.0096
     - 0.0036
     - 0.0050
     - 0.0042
   * - Overshoot (%)
     - ss
     - 0
     - 0
     - 0.1
     - 0.6
   * - Lock from start (input cycles)
     - ss
     - 58
     - 133
     - 86
     - 108
   * - Code used
     - ff
     - 0
     - 1 (code 2 cannot reach 348 ps)
     - none reaches it
     - 1
   * - G
     - ff
     - 0.055
     - 0.028
     -
     - 0.064
   * - G at 10% overshoot (``gain_cap``)
     - ff
     - 0.227
     - 0.156
     -
     - 0.103
   * - Bandwidth (f)
     - ff
     - 0.0091
     - 0.0046
     -
     - 0.0053
   * - Overshoot (%)
     - ff
     - 0
     - 0
     -
     - 4.5
   * - Lock from start (input cycles)
     - ff
     - 74
     - 101
     -
     - 122

At tt every edge locks at the control block's first code, in at most 109 cycles with a bandwidth
of at most 0.0086, so ``lock_cycles`` and ``bw_ratio`` meet their limits. Every edge runs a G
under its cap, and the largest overshoot is 0.8% (2T, 546 MHz). The lags came out at 6.3 ns in
the T band (400 MHz, code 0, VC 0.8 to 1.0 V) and 13.7 ns in the 2T band (800 MHz, code 1, 1.0 to
1.2 V), both under the 40 ns of DR29. The 800 MHz line stops below 0.9 V, at 0.856 of the half
period. The random jitter estimate at 800 MHz on code 1 is 1.35 ps from the cells, 1.78 ps from
the bias generator and 0.24 ps from the pump, 2.25 ps in all. The run took 497 CPU seconds.

At ss every edge locks at the first code as well, in at most 133 cycles with a bandwidth of at most
0.0096, and the largest overshoot is 0.6%. The lags were 10.2 ns (T band, 400 MHz, 1.1 to 1.3 V)
and 16.3 ns (2T band, 800 MHz, 1.1 to 1.3 V). The line at 546 MHz on code 0 still switches at
0.3 V, with its longest cell at 0.889 of the half period. The jitter estimate is 1.88 ps. The run
took 315 CPU seconds.

At ff the T band now reaches 400 MHz (code 0, 554.9 ps at 0.3 V) and locks in 74 cycles, but no 2T
code reaches 546 MHz (code 0 gives 649.3 ps at 0.9 V against 732.6 ps, and the line stops below),
so ``lock_cycles`` and ``bw_ratio`` are not printed and both rows fail at ff. The 800 MHz edge
locks on code 1 in 122 cycles with 4.5% overshoot, and 574 MHz on code 1 in 101 cycles. The jitter
estimate is 2.58 ps, 2.19 ps of it from the bias generator. The run took 939 CPU seconds. Its stop
points print as 1.315 and 1.857 of the half period, which no stopped line can give, so the stop
search needs a look before its figure is used.

Typed-in figures
----------------

``design_parameters`` gives the model's parameters without ngspice, for the control block's
bench. Its tables hold every code in both bands at 400 MHz, at 0.3, 0.6, 0.9, 1.2 V and VDD,
interpolated linearly onto the 0.1 V grid. All three corners describe the present cell, the bias
generator with its T-band leg at code 0, and the pump and loop capacitor of 25 uA (T), 20 uA (2T)
and 17.7 um square. Each table comes from the ``table`` mode run by hand on the header and cells
of a ``signoff sim`` model run, and the pump, capacitor, reset pulse, leak and flag windows from
the blocks deck alone, on the same cells with the present pump, because the pump changed after
the model runs.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Corner
     - Line tables and lags
     - Blocks and stop point
   * - tt
     - ``build/logic2/table_tt2``, on the cells of ``build/logic2/model_tt2``
     - ``build/logic2/blocks_tt``; stop point 0.856 of the half period from
       ``build/logic2/model_tt2`` (800 MHz, code 1, VC 0.9 V)
   * - ss
     - T band ``build/logic2/table_ss2`` (cells of ``build/logic2/model_ss2``), 2T band
       ``build/logic2/table_ss``, run before the T-band leg, which the 2T band does not see
     - ``build/logic2/blocks_ss``; the line switched at every point, so no stop point
   * - ff
     - T band ``build/logic2/table_ff2`` (cells of ``build/logic2/model_ff2``), 2T band
       ``build/model/table_ff_2t``
     - ``build/logic2/blocks_ff``; no table point stopped, so no stop point

The lags in the tables are the table mode's step from 0.3 to 0.6 V at code 2 in each band: 16.1
and 18.1 ns at tt, 18.9 and 24.0 ns at ss, 17.6 and 14.9 ns at ff (T and 2T), all under the 40 ns
of DR29. The flag windows are 59.3, 87.2 and 37.7 ps (tt, ss, ff). Since the tables are taken at
400 MHz, a 2T cell in them is shorter than the same cell at 800 MHz, where the model bench measures
its 800 MHz edge, so lock VC from the tables lies lower than in the model bench.

Agreement with the transistor loop
----------------------------------

.. list-table:: Agreement bench, T band, 520 MHz, code 1 (schematic, present cell)
   :header-rows: 1
   :widths: 10 24 16 12 12 12 14

   * - Corner
     - Run
     - Start error, model / transistors (ps)
     - Settling, model (ns)
     - Settling, transistors (ns)
     - ``settle_error_pct``
     - CPU, bench / loop (s)
   * - tt
     - ``build/model/agree_tt4``
     - -300 / -309
     - 117.3
     - 129.3
     - 9.3
     - 436 / 289
   * - ss
     - ``build/model/agree_ss1``
     - -300 / -310
     - 115.4
     - 131.2
     - 12.0
     - 354 / 238
   * - ff
     - ``build/model/agree_ff1``
     - -300 / -307 (code 0)
     - not printed
     - none
     - not printed
     - stopped at 252 ns

At tt the transistor loop settled 12 ns later than the model from a start 9 ps farther off, a
``settle_error_pct`` of 9.3. Its lock point was VC 0.874 V, and the lag of that curve 16.0 ns
(VC 0.9 to 0.7 V). The transistor run took 202 ns after run, 289 of the bench's 436 CPU seconds.
At ss the lock point moves up to 1.225 V and the transistor loop again settles later than the
model, by 16 ns (12.0%). In both runs the model settles faster, which points at a slower part of
the bias response than the one pole carries. At ff code 1 cannot reach the 384.6 ps lock at
520 MHz (378.4 ps at 0.3 V), so the bench stepped to code 0, where lock lies at 0.65 V with a lag
of 7.2 ns. The transistor loop came from -307 ps to within about 30 ps in 150 ns, then wandered
between -5 and -74 ps to 252 ns without staying within 25 ps, and the run was stopped there, so
ff has no figure.
