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
read straight after the operating point would come out up to 90 ps short in the 2T band, so each
point runs 35 ns (T band) or 70 ns (2T band) and we fit an exponential to it, leaving out the
first four edges. Neighbouring edges are averaged first, because at the fast corner alternate
edges differ by a few ps. A fit that leaves more than 2 ps rms, or a run that ends more than 5%
short of its fitted value, stops the bench.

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

``model`` measures the parameters and prints the model rows: ``lock_cycles`` (worst lock from
start at 400 and 574 MHz in the T band and 546 and 800 MHz in the 2T band, lock being an error
within 25 ps for 100 comparisons, counted in input cycles from the first compared edge),
``bw_ratio`` (worst over 400 to 800 MHz in both bands), ``overshoot_pct``, ``rj_ps`` and one
gain, overshoot and lock time per band edge. A band edge that the line cannot reach leaves
``lock_cycles`` and ``bw_ratio`` unprinted, so their rows fail.

``agree`` measures the parameters at the loop's input frequency and starts the transistor loop
(``loop.spice``, the dll with the drivers of the loop bench) 300 ps short of lock by the model's
curve, with ``.ic`` on the loop capacitor and preset low. Where the line cannot get that short at
the corner it starts 300 ps long instead. The run lasts 300 ns after clk_en, and the model starts
from the same VC. Each settling time runs from the first comparison until the detector error
stays within 25 ps, and it must then stay there for at least 30 comparisons. The bench prints
``settle_error_pct`` as ``100 * abs(t_model - t_transistor) / t_transistor``, with both times
and the transistor run's CPU time. Frequency, band and offset are options of
``python3 -m quorum_taps.agree agree``. The configuration runs the T band at 440 MHz, where
today's line can lock at every corner with 300 ps to spare on one side. The 2T band at 800 MHz
is not used, because the loop bench shows that today's line stops switching there on the way
into lock.

Results
-------

Every figure below comes from ``signoff sim`` runs of the two benches on the schematic blocks,
one corner at a time. The folder of each run is given. The line was the one in ``circuits/``
at the time, which is being redesigned.

.. list-table:: Model bench
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt (``build/model_plot``)
     - ss (``build/model_model_ss3``)
     - ff (``build/model_model_ff2``)
   * - Lag from VC to the delay (ns)
     - 16.7
     - 20.8
     - 14.8
   * - Cell delay, T band at 400 MHz (ps)
     - 319 to 529
     - 428 to 591
     - 241 to 466
   * - Cell delay, 2T band at 400 MHz (ps)
     - 405 to 685
     - 511 to 758
     - 316 to 630
   * - Reach, T band (MHz)
     - 378 to 626
     - 338 to 467
     - 429 to 829
   * - Reach, 2T band (MHz)
     - 584 to 987
     - 528 to 784
     - 635 to 1265
   * - G at 400 / 574 MHz (T band)
     - 0.025 / 0.035
     - 0.031 / not reached
     - not reached / 0.037
   * - G at 546 / 800 MHz (2T band)
     - not reached / 0.105
     - 0.062 / not reached
     - not reached / 0.079
   * - Overshoot at each edge reached (%)
     - 0.0, 1.5, 16.2 (800 MHz)
     - 0.2, 2.1
     - 0.6, 7.9 (800 MHz)
   * - Lock from start at each edge reached (input cycles)
     - 83, 97, 98
     - 91, 66
     - 58, 94
   * - Worst bandwidth over the frequencies reached (f)
     - 0.0091
     - 0.0077
     - 0.0083
   * - ``lock_cycles``, ``bw_ratio``
     - not printed (546 MHz not reached)
     - not printed (574 and 800 MHz not reached)
     - not printed (400 and 546 MHz not reached)
   * - Random jitter estimate (ps rms): cells, bias generator, pump, total
     - 1.61, 0.95, 0.34, 1.89
     - not printed (800 MHz not reached)
     - 1.65, 0.99, 0.25, 1.94
   * - CPU time (s)
     - 455
     - 451
     - 1399

The lock and bandwidth rows therefore stay unmet at every corner. The figures that do exist
meet their limits with a wide margin (a bandwidth of f/110 against f/20, lock within 98 cycles
against 400), but the 2T band overshoots 16% at 800 MHz at tt, beyond the 10% that the
architecture allows. The ff bench took 23 CPU-minutes against the 8 we aim for, because the
line decks run about four times slower there. The random jitter estimate at tt is plotted by
source below.

.. image:: jitter_by_source.png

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
