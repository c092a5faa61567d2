Design review
=============

The plan was reviewed before any circuit was drawn, and again later from the specification and
the plan alone. Each finding below is a failing case worked through the plan, with the fix that
the design now carries and the bench or run that covers it. Severity is S (serious) or M (minor).
A cover marked "open" has no bench yet and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 30 26

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - DR1
     - Only the feedback tap carried a tap buffer, so cell 5 ran about 14 ps long in lock and the
       ph0 to ph1 spacing came out 14 ps short before any mismatch.
     - S
     - Every tap c0 to c5 carries two mux inputs and one tap buffer (real or dummy), all placed
       in ``vcdl`` or its top-level muxes.
     - Own row ``cell_match``: ``line.cell_spread_ps`` at most 1 ps at the typical corner, no
       mismatch. Missed (8.3 ps), listed.
   * - DR2
     - The loop sets c0 to c5 to 2T + e, so its static error reaches the phases as 0.8 e, which
       the spacing bench (VC searched for exactly 2T) never sees.
     - S
     - Static error budgeted under 5 ps, and the ten-phase spacing is measured in lock.
     - ``loop.spacing_error_ps`` (stretch row ``spacing_in_lock``), printed now.
   * - DR3
     - The kit clock gate's rise-minus-fall delay (-21 to +11 ps over its Liberty corners) moves
       every odd phase one for one.
     - S
     - clkin adds at most 3 ps of duty distortion at every corner. The line bench is fed
       through clkin.
     - Own row ``clkin_duty``: ``clkin.duty_distortion_ps`` at every corner. Met (0.82 ps
       worst, ff).
   * - DR4
     - At the slow corner the top of the T band needed VC near 1.6 V, leaving the up source
       about 0.11 V, so the up current fell short and up_wide never cleared.
     - S
     - Usable control range 0.3 V to VDD - 0.4 V with the pump matched within 5 % over it, and
       the auxiliary leg as the baseline so that each band needs about 2.2:1.
     - Own row ``pump_match``: ``cp.mismatch_pct``, met (1.6 % worst). Band reach rows from the
       line bench, judged inside the usable range.
   * - DR5
     - A bulk driven from VC and clamped at 0.4 V forward-biases the p-well junction and draws
       about 0.2 uA from VC at 125 C, about 12 ps of static error.
     - S
     - VC drives gates only. The body-driven device's bulk comes from a follower whose input
       is a gate on VC.
     - Own row ``vc_leak``: ``biasgen.vc_leak_na`` at 125 C, under 1 nA. Met.
   * - DR6
     - Rising and falling crossings use disjoint starving devices, so their mismatch adds up on
       the odd phases (24 ps median worst-of-16 at 3 ps per edge).
     - S
     - One starving pair shared by both branches of a stage, sized for 1 ps per edge.
     - Row ``spacing`` with 16 mismatch samples (spacing bench). Missed: the line stops before
       2T at 800 MHz in most samples, listed.
   * - DR7
     - A 50 ns reference gap lets dn run the line past 2T, and the loop relocks at a harmonic
       with scrambled phases and no flag.
     - S
     - After lock, either window flag held for 2 system cycles restarts from step 1. A stopped
       reference leaves dn_wide set.
     - Logic bench reference-gap case (50 ns gap at 560 MHz), passed.
   * - DR8
     - A frequency change while locked was never followed (VC pinned at a rail, band_fail never
       raised).
     - S
     - The counter keeps running after lock and restarts when the count leaves the band.
       band_fail outside 400 to 800 MHz.
     - Logic bench cases at 555 to 600 MHz, 565 to 480 MHz and 780 to 850 MHz. The first and
       last pass; 565 to 480 MHz fails because the model's line cannot lock at 565 MHz, listed.
   * - DR9
     - An unretimed clk_en could give a runt first pulse that toggles the c0 divider and dies
       before c5, so the 2T band locked at D = T or stuck.
     - S
     - Two flip-flops on the ungated input retime clk_en ahead of the gate.
     - Own row ``clkin_first_pulse``: ``clkin.first_pulse_error_ps`` with clk_en swept across
       the input period, met (0.35 ps worst). Through the line the first pulse dies at ss, so
       the 2T loop pairs edges one period apart there (doc/failures/loop.md), listed.
   * - DR10
     - Lock counted to the 64-cycle flag fails the 400-cycle row whatever the gain, and a 700 ns
       run could not show it.
     - S
     - Lock is defined on the detector's phase error (within 25 ps for 100 comparisons, window
       flags quiet), counted from the first compared edge after clk_en.
     - ``lock_t.locked`` and ``loop.locked`` with ``lock_cycles``, computed by
       ``quorum_taps.loop`` from the detector inputs. lock_t locks at tt, loop at tt and ff.
   * - DR11
     - The band changed in the cycle that clk_en fell, with edges still in the line.
     - M
     - The band moves one system cycle after clk_en is low.
     - Logic bench band-change order case, passed.
   * - DR12
     - The gain window was narrower than stated (G under 0.27 and 0.46, floor 0.025 from a
       2.7 ns start error).
     - M
     - Targets of about 0.055 (T) and 0.11 (2T) with a band-switched pump.
     - Model rows ``bandwidth`` and ``lock_time``. No figure yet, because the line does not
       reach every band edge; G at the edges it reaches is 0.025 to 0.105, listed.
   * - DR13
     - Inputs far out of range fired loss of reference (below 100 MHz) or folded the count
       (above 800 MHz).
     - M
     - band_fail wins whenever edges were counted, and the prescaler toggles at 1.2 GHz at the
       slow corner.
     - Prescaler bench at 1.2 GHz (own row ``presc_speed``). Logic bench cases at 300 MHz and
       1 GHz, passed.
   * - DR14
     - The power items did not add up (about 7.2 mW with the missing blocks).
     - M
     - Restated budget of 6.4 mW, bias generator under 170 uA, line under 2.8 mW.
     - Row ``power`` from the loop run.
   * - DR15
     - The supply-jitter budget left out the front dummy, clkin, mux and d2s.
     - M
     - Whole path budgeted pin to pin at the slow corner (30 ps).
     - Row ``supply_jitter`` from the loop bench's ripple window, met at tt and ff, no figure at
       ss, listed.
   * - DR16
     - Skew between the pump's up and down switch drives adds one for one to static error.
     - M
     - The detector drives both switches through matched paths, skew under 1 ps.
     - Row ``static_error``, and own row ``pfd_drive_skew`` from the pfd bench, which is
       missed (1.4 ps at tt, 4.8 ps at ss) and listed.
   * - DR17
     - The freeze on loss of reference comes after VC has already slewed to a rail.
     - M
     - None needed: the restart presets VC, and the freeze then holds it.
     - Logic bench loss-of-reference case, passed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 30 26

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - R1
     - Locked at exactly 800 MHz, the 128-cycle window holds 256 counts, which is the limit. A
       50 ppm slow system clock makes about 1 window in 77 count 257, so band_fail rises and the
       loop restarts. 400 MHz with a fast system clock fails the same way.
     - S
     - band_fail and the restart fire only below 126 or above 258 counts, two counts beyond the
       range.
     - Logic bench at 400 and 800 MHz with the system clock 100 ppm off each way, passed.
   * - R2
     - A short input gap at the slow corner grows the line to 5.8 ns. The next reference edge
       arrives while up is high and is lost, and the loop settles at 4T with quiet flags.
     - S
     - The detector latches ``slip`` when a reference edge arrives with up already high. The
       control block restarts on it and clears it with run low.
     - Own row ``pfd_slip`` (``pfd.slip_test``), met at every corner, and the logic bench's slip
       case, passed.
   * - R3
     - A 200 ps phase step settles in one comparison for any G under 0.125, and a 1 ns step in
       12.7 against 13.9 comparisons for G of 0.11 and 0.055, so a model with half the gain
       passes the 20 % agreement row.
     - S
     - The comparison starts both loops from the same VC offset from lock (several hundred ps of
       error) and compares the decay time to 25 ps.
     - Row ``model_agreement`` (agree bench, T band at 440 MHz), met at tt (5.7%), no figure at
       ss and ff, listed.
   * - R4
     - The line bench stepped VC only over the usable range, so a gain collapse between 1.31 and
       1.5 V at the slow corner went unseen, and the model had no data at VC = VDD.
     - S
     - The line bench sweeps VC from 0.3 V to VDD in both bands. The gain ratio uses 0.3 to
       1.5 V, band reach the usable range only.
     - ``line.gain_ratio`` (row ``gain_ratio``) and the band reach rows.

Third review
------------

The third review worked through the first transistor loop and its CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 30 26

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - DR18
     - lock_t at tt overshot its -500 ps start error to +90 ps. The bias nodes' 5 to 8 ns pole
       cannot do that at G = 0.03, and a lag of about 75 ns can. With that lag the 2T target of
       G = 0.11 overshoots by about 40% and carries the cells past the point where the line
       stops.
     - S
     - Probing VC, the bias nodes and the pump while VC slewed found the pump's replica trim, a
       30 ns loop that saturates at VC = VDD and then holds the down current up to 55% high
       after the error crosses zero. Its capacitor went from 0.5 pF to 50 fF. The bias lag that
       is left is carried by the model, and G is capped where the model's overshoot reaches
       10%.
     - Own row ``trim_tracking`` (pump_slew bench), met at tt, ss and ff (28.6, 32.0 and
       23.6 mV). lock_t now shows no overshoot, but the 2T loop still overshoots by 11.6% (tt)
       and 13% (ff), and the model gives 16.2% at 800 MHz, tt, with a 16.7 ns lag. G is not
       capped yet, which is open.
   * - DR19
     - The line's own duty drift was left out of the spacing budget. At 2.3 ps a cell, ph1 is
       11.5 ps late with no mismatch, and with the budgeted mismatch 16 samples never pass.
     - S
     - The budget holds the drift to 0.3 ps a cell in both bands at every corner. The cell
       matches its rising and falling delays, and clk_in is driven from a plain source
       impedance in every bench that judges spacing.
     - The spacing bench's nominal run (spacing_nominal), which printed 0.6 to 1.8 ps a cell at
       tt. Missed, and not a row yet.
   * - DR20
     - A range-code search driven by the window flags reads a normal overshoot, a long
       acquisition and a lost pairing as range faults.
     - S
     - Two clocked comparators on VC (circuits/vccmp.spice) choose the step after the lock
       timeout, and the control block steps only when two successive timeouts at the same code
       give the same reading.
     - The vccmp bench's own rows at every corner, and the logic bench's cases with an
       overshoot and with a lost pairing during acquisition, where the code holds
       (range_overshoot, lost_pairing_acquiring_800, range_lost_pairing). The planted fault
       range_single_reading, a step on one reading, is caught by them.
   * - DR21
     - A lost pairing can settle at D = T with quiet flags in the 2T band near 546 MHz at the
       fast corner, and the flag restart is armed only after lock.
     - S
     - A kit flip-flop on the dummy tap buffer of c2, clocked by tap0, samples c2 at c0's
       rising edge (harm). The control block restarts when the sample disagrees with the band,
       and on a lock timeout after clk_en.
     - The loop bench's harmonic sample in lock (high in the 2T band at tt and ff, low in the T
       band at tt), and the logic bench's dropped-edge case with fast-corner parameters at
       546 MHz, which fails because the model has no fast-corner figures yet, listed.
   * - DR22
     - A d_cosim loop bench could not start its ripple run at the locked VC, because the logic
       presets VC to VDD, and a second acquisition at 200 points a cycle costs 30 to 57 CPU
       minutes a corner.
     - M
     - The ripple window continues the acquisition from 660 ns, in lock, with the step held to
       200 points a cycle there only.
     - The loop bench, which logs its CPU time and prints the VC where the ripple window starts.
       d_cosim's Icarus shim cannot run a second analysis, so the ripple window follows the
       acquisition in the same transient, already in lock.

Review of the transistor loop
-----------------------------

The fourth review worked from the landed transistor loop, its clean-clone CI run and separate runs
of the same netlists, then had the revised plan read twice more against concrete cases.

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 30 26

   * - Case
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - DR23
     - At ss and 800 MHz the first pulse after clk_en narrows from 611 ps at c0 to 406 ps at c4
       and dies in cell 5, so the feedback divider starts one pulse late and the loop compares
       edges one input period apart (+1060 ps). A restart repeats it.
     - S
     - The line runs for at least 8 input cycles with the dividers and the detector in reset
       before run, and the pairing is built from the feedback side (DR28).
     - The loop bench at ss and 800 MHz (lock_every_corner), whose RTL sequence runs the line
       before run, and the logic bench's check on every start that at least 8 input pulses pass
       the gate before run.
   * - DR24
     - Plain starved stages need 2.8 to 3.3 times their delay to finish a swing, so the first
       cell swung fully at 800 MHz only up to a 375 ps cell at tt and stopped below the 733 ps
       that the 2T band's bottom needs at 546 MHz.
     - S
     - Cross-coupled inverters on their own starving pairs, short enough to keep the T band's
       short end at ss. The pairs run at 0.8 of the main leg, because at 1 to 1.5 times the
       keepers hold their nodes and the line stops at 546 MHz (cell failure notes).
     - Own rows swing_800 and swing_546 (swing bench) at every corner, and the cell's chain
       sweep (sweep_chain). Missed, listed with their figures.
   * - DR25
     - The band edges were taken from delays measured at 400 MHz, so t2_band_bottom passed while
       the line stops switching at 546 MHz in the 2T band.
     - S
     - A band edge counts only where the line switches with at least 90% swing at that edge's
       own frequency.
     - The line bench checks each band edge at its own frequency and counts it only with at
       least 90% swing; tests in tests/test_line.py hold an edge that does not swing out.
   * - DR26
     - After a stopped reference the last feedback edge drives VC to 0 V within two system
       cycles, long before the freeze, and the logic case compared the preset with itself.
     - S
     - After lock either window flag freezes the pump at once through a gate in the fast domain,
       enabled by the locked output.
     - The fast freeze gate in the dll top level, and the logic bench's reference_loss case,
       which compares VC just before the stop with VC during the loss. Open: in the transistor
       runs with the reference stopped in lock (loop_release bench, build/release_tt and
       release_ss, schematic) VC fell to 0 V within about 20 ns at tt and ss, because the window
       flags are flops clocked by the partner's edge and never set once the reference stops
       (doc/failures/loop.md). The freeze needs a level from the pulse width itself.
   * - DR27
     - CI took 66 minutes and 309 CPU-minutes on 8 cores with the ff loop not simulating.
     - S
     - Under 200 CPU-minutes and 45 minutes of wall time, no bench over 20 CPU-minutes at a
       corner; every bench takes only the points and comparisons its figures need.
     - The README's run-time table from the clean-clone CI run, whose CPU table .ci/run prints
       from each simulator run's own record.
   * - DR28
     - A common release of both dividers pairs wrongly for about two thirds of release phases
       over D from 0.555 T to 1.985 T, and the first comparison cannot show it when D is below T.
     - S
     - The feedback side starts first, and the reference divider starts on the first or second
       tap0 edge after the first feedback edge, by a reading of D against T taken in step 2.
     - The logic bench's release sweeps around the edge model of the start-up (D from VDD of
       0.9 T to 2T - 20 ps in the 2T band, 0.6 T in the T band), and the loop benches at tt, ss
       and ff with the feedback-side start on transistors. The loop_release bench, run by hand
       outside CI, releases inside the old wrong-pairing window and locked at the 2T multiple at
       tt (133 cycles) and ss (177 cycles), build/release_tt and release_ss, schematic.
   * - DR29
     - A 75 ns lag carried by the model would break the 400-cycle lock time at 800 MHz.
     - S
     - Every lag between VC and the line delay stays under 40 ns taken as one pole, measured in
       each band.
     - The model bench, which takes the bias lag from a step across lock in each band (11 to 24
       ns at tt, ss and ff, one pole).
   * - DR30
     - Rejecting locks outside the comparator trips would cut 11% of the current at the top of
       VC at ss.
     - S
     - A lock reached before the timeout is kept wherever VC sits; the trips only choose a step
       after a timeout. The T band reaches at least 630 MHz at ss on the schematic.
     - The logic bench's range cases, in which a lock before the timeout is kept wherever VC
       sits, and the line bench's T band top at ss.
   * - DR31
     - A latched freeze after one flagged comparison leaves the loop open with locked high.
     - S
     - The fast freeze follows the window flags and is not latched.
     - The fast freeze gate follows the window flags; the logic bench's missing-pulse cases in
       each band must stay locked with the pump running.
   * - DR32
     - lock_t, the three loop runs and swing alone took about 145 CPU-minutes.
     - S
     - Each bench gives up what its figures do not need, and the README keeps each bench's CPU
       time.
     - As DR27.
   * - DR33
     - run retimed on tap5 released the divider's asynchronous reset off a tap edge, so the first
       feedback edge could land at the release or come as a runt.
     - S
     - run enables the dividers' toggle synchronously, reset is for step 1 only, and the D
       reading goes through a copy of the capture path.
     - Own row divider_start (bdiv_start bench at ss): 25 enables over one 800 MHz period, each
       first output edge within 50 ps of the divider's own clock-to-output delay and no runt.
   * - DR34
     - A wrong pairing with D above T walks the line towards 3T, where it stops, and a timeout
       repeated the same start.
     - S
     - The reading's uncertain window lies wholly below T, and a lock timeout takes the other
       reading.
     - The logic bench's starts with the reading forced wrong at T + 20 ps and 1.35 T, which
       must relock at 2T.
   * - DR35
     - The other reading fired on disagreements it did not cause, and a live harmonic check
       restarted good starts from D below 1.25 T.
     - S
     - One toggle per start sequence, cleared on lock and on a band or code change; the harmonic
       check is armed after the flags are quiet and must persist as long as a flag restart.
     - The logic bench's swap_rules and harmonic_forced cases.
   * - DR36
     - Minimum-length keepers move each crossing by 1.7 to 3.5 ps a cell under mismatch, against
       1 ps an edge for the whole cell.
     - S
     - Keepers get 0.5 ps a crossing in the spacing budget, and their size is chosen from
       keeper-only mismatch, the swing limits and the fully-on cell at ss together.
     - The keeper-only mismatch runs of the chain sweep (cell failure notes) and the spacing
       row. Open: the keepers move a crossing by 4 to 5 ps rms a cell against the 0.5 ps line,
       listed.
   * - DR37
     - The reading flops loaded tap0's clock and not tap5's, putting 9 to 60 ps on the phases.
     - S
     - tap5 carries one dummy clock pin for every flop that tap0 clocks.
     - The dummy clock pins on tap5 in the dll top level, and the spacing in lock printed by
       the loop bench.
