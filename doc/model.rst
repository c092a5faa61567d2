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
     - Cell delay from c0 to c5 over five, VC from 0.3 V to VDD in 0.1 V steps, each point run from
       its own operating point at 400 MHz and fitted to its settled value
     - ``line.spice``: vcdl fed through clkin, with its muxes and tap loads
   * - ``lag``
     - First-order fit to the cell delay after a VC step from 1.05 V to 0.95 V in the T band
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
taken straight after the operating point would read up to 90 ps short in the 2T band, so each
point runs 35 ns (T band) or 70 ns (2T band) and we fit an exponential to its last part. A fit
that leaves more than 2 ps rms, or ends more than 5% short of its fitted value, stops the bench.

The cell delay depends on the input frequency as well as on VC. At VC = 1.3 V in the 2T band a
cell settles to 484 ps at 400 MHz and to 439 ps at 800 MHz (tt), because at 800 MHz its nodes no
longer complete their swing. The model bench takes its curves at 400 MHz, below every point's
lock frequency. The agreement bench takes them at the frequency of its own loop run.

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

``model`` measures the parameters and prints the model rows: ``lock_cycles`` (worst lock from
start at 400 and 574 MHz in the T band and 546 and 800 MHz in the 2T band, lock being an error
within 25 ps for 100 comparisons, counted in input cycles from the first compared edge),
``bw_ratio`` (worst over 400 to 800 MHz in both bands), ``overshoot_pct``, ``rj_ps`` and one
gain, overshoot and lock time per band edge. A band edge that the line cannot reach leaves
``lock_cycles`` and ``bw_ratio`` unprinted, so their rows fail.

``agree`` measures the parameters at the loop's input frequency, starts the transistor loop
(``loop.spice``, the dll with the drivers of the loop bench) from a VC that the model puts 300 ps
short of lock, with ``.ic`` on the loop capacitor and preset low, and runs it for 300 ns after
clk_en. The model starts from the same VC. Each settling time is the time from the first
comparison until the detector error stays within 25 ps, and it must then stay there for at least
30 comparisons. The bench prints ``settle_error_pct`` as
100 |t_model - t_transistor| / t_transistor, with both times.

Results
-------
