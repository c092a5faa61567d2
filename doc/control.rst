Control block
=============

The control block (``rtl/dll_ctrl.sv``) starts the loop, picks the band and watches the loop
once it runs. It works from the 50 MHz system clock and has a second clock domain on the
prescaled clock ``presc_clk`` (the input divided by 8). A 10-bit Gray counter runs on
``presc_clk`` and is synchronised into the system domain through two flip-flops a bit. The loop
flags ``up_wide``, ``dn_wide``, ``slip`` and ``harm`` pass through two-flop synchronisers as well.
We never sample the detector's own pulses, because at 800 MHz the input and the system clock can
be coherent and would then always hit the same point of the cycle.

Band measurement
----------------

The synchronised count is differenced over windows of 128 system cycles. That gives 128 counts at
400 MHz, 179 at 560 MHz and 256 at 800 MHz, and the band is 2T from 180 counts up. The windows
keep running after lock, so the frequency watch and the band selection use the same figure.

.. list-table::
   :header-rows: 1

   * - Counts per window
     - Meaning
   * - 0
     - no reference (``ref_lost``)
   * - 1 to 125, or above 258
     - outside 400 to 800 MHz (``band_fail``), the loop stays gated
   * - 126 to 185
     - T band keeps its lock
   * - 173 to 258
     - 2T band keeps its lock

Each limit sits two counts outside its band, so 400 and 800 MHz still pass with the system clock
100 ppm off either way. The overlap from 173 to 185 counts is the hysteresis. For example, a loop
locked in the T band at 555 MHz stays locked when the input moves to 570 MHz, although a fresh
start at 570 MHz picks the 2T band.

Start-up sequence
-----------------

After reset the block waits until the count moves, so that the first window never starts while
the prescaler's counter is still held in reset. The sequence is then:

1. ``clk_en`` falls (STOP). One cycle later, with the line empty, ``run`` falls and ``preset``
   rises, and a fresh window starts (MEASURE). When the window ends in range, the band and the
   range code are set, still with ``clk_en`` low.
2. HOLD strobes the VC comparators every 4 cycles. It ends on the first synchronised reading of
   ``vc_high`` once the preset hold (CTRL bits 15:8, 16 cycles by default) has passed, so the
   hold is a minimum and the comparator decides when VC has reached VDD.
3. ``preset`` falls and ``clk_en`` rises on the same edge, with ``run`` still low (FILL). The line
   fills and runs for 2 cycles (40 ns). After ``clkin``'s two retiming flops that leaves 14 input
   pulses before ``run`` at 400 MHz and 30 at 800 MHz, against the 8 the line needs, so the first
   pulse into a line at rest, which may die in cell 5, is never counted.
4. ``run`` rises (ACQUIRE). In the fast domain it starts the feedback divider, which starts the
   detector, and the reference divider follows on the first or second ``tap0`` edge after the
   first feedback edge, as the D reading and ``swap`` select.
5. Lock is declared after 64 consecutive cycles with both synchronised window flags low (LOCKED).

``run`` falls and ``preset`` rises only once ``clk_en`` has been low for a whole cycle, and the
band and code move only at the end of MEASURE, so a band switch can never glitch a divider or an
output. With the band override, MEASURE takes one cycle. If VC never reads high, HOLD keeps
strobing, and after 256 cycles ``lock_fail`` rises.

The D reading and swap
~~~~~~~~~~~~~~~~~~~~~~

The reference divider's start depends on whether the line at VDD is longer than T, which flops
on the tap buffers read during FILL. Near D = T that reading can be wrong, and a wrong pairing
either settles at D = T, where the harmonic check sees it, or walks towards 3T until the line
stops. ``swap`` tells the fast domain to take the other reading. The block asks for it after a
harmonic disagreement, a lock timeout, or a ``slip`` before lock, which is what a stopped line
gives, and applies it at the end of the next MEASURE, so it changes at most once a start and only
with the clock gated. A lock clears it at once, and a new band or code clears it at the end of
MEASURE. After a lost edge in lock the other reading is wrong, so the loop may need a second
restart, which takes the first reading back.

Supervision
-----------

Every restart goes back to step 1 with a fresh measurement. The causes are:

* a window flag held for 2 cycles after lock,
* ``slip`` during acquisition or after lock,
* the harmonic sample disagreeing with the band for 2 cycles, once both window flags have been
  low for 4 cycles, in ACQUIRE or after lock (``harm`` must be high in the 2T band and low in the
  T band),
* a window count outside the current band's range during acquisition or after lock,
* no lock within 256 cycles of ``run`` rising (the lock timeout, see below),
* a write of the restart bit, which also clears the range search.

During a right 2T acquisition from a line shorter than 1.25 T the harmonic sample reads low for up
to about 110 ns, but the window flags are set all that time, so the check does not fire.

After lock, either window flag stops the pump at once through a gate on the top level that
``locked`` enables. The gate follows the flag and is not latched, so the pump is stopped only
while a flag is set, and one lost input pulse sets a flag for a few nanoseconds before the pump
runs again. With the reference stopped in lock no flag sets on transistors, because the flags are
flops clocked by the partner's edge, and VC falls to 0 V within about 20 ns (loop_release in
``signoff/pending``).

When the count stops moving for 8 cycles the block enters LOST. It gates the clock and raises
``freeze`` and ``ref_lost``, and a cycle later it drops ``run`` and ``preset``, so the pump holds
VC. When edges return it goes straight to MEASURE. A very slow input keeps moving the count now
and then, so after edges return the measurement runs its whole window even when the count
pauses, and such an input ends in ``band_fail`` rather than in a cycle through LOST. In the logic
bench, whose model detector sets ``dn_wide`` on the last feedback edge, a stopped reference is
caught first by the held flag, which restarts the loop within about 5 cycles, and LOST follows
once the count has been still for 8. The transistor detector sets no flag there, so only the
still count can catch the stop, and that path has not been run on transistors.

With the band override set the sequencer skips the measurement and takes the band from the
register, and the count no longer restarts the loop. The d_cosim wrapper uses this for the loop
benches, because a 2.56 us measurement is too long for a transistor run.

Range code
----------

The bias generator takes a 2-bit range code as a thermometer on ``rng[2:0]`` (code 0 slowest,
code 3 fastest, code 2 the original line). At the end of MEASURE the block takes the code from the
window count, together with the band and with ``clk_en`` low, so ``rng`` never moves while the
clock runs.

.. list-table::
   :header-rows: 1

   * - Band
     - Counts per window
     - Initial code
   * - T
     - below 148, 148 to 162, 163 and up
     - 0, 1, 2
   * - 2T
     - below 216, 216 and up
     - 0, 1

For each count the table takes the code that leaves the fewest corners with their lock VC outside
the comparator window, and among those the one whose worst lock VC lies nearest the window's
middle (17/36 of VDD). The table was set from the line bench's per-code tables at tt and ss, before
the bias generator gained its T-band leg at code 0. Applied again to the model's typed-in figures
at tt, ss and ff, which carry that leg, the rule moves the bins to 145 and 160 counts in the T band
and 218 in the 2T band. That is within 3 counts (1% of the frequency) of the table, so the table
was kept. The band edges start at T0 (400 MHz), 2T0 (546 MHz) and 2T1 (800 MHz). Above about
556 MHz in the T band no code keeps both ss and ff inside the window, and codes 3 (T) and 2 and 3
(2T) are reached only through the search.

The window flags never choose the code. On a lock timeout the block enters SENSE with ``clk_en``
still high, raises ``vc_strobe`` for 2 cycles, and reads the synchronised ``vc_high`` and ``vc_low``
4 cycles after the strobe rose. A reading only steps the code when the previous timeout at the same
code on the same D reading gave the same reading. ``vc_high`` steps up and ``vc_low`` steps down,
and each step restarts from step 1. Because the start after a timeout takes the other D reading, the
block keeps one unpaired reading for each, and a restart that asks for the other reading (a harmonic
disagreement or a slip before lock) keeps both. A start on a wrong reading says nothing about the
code, so dropping the reading there would leave the search unable to step wherever the other reading
pairs wrongly. A lock, or a restart for any other cause, drops both, so an overshoot or a lost
pairing never moves the code. In the T band the reading has no effect, so a step there takes three
timeouts instead of two. For example, a feedback edge lost during acquisition at 700 MHz holds VC at
VDD until the timeout. The reading says ``vc_high`` at 2T1, but the restart clears the lost pairing
and the loop locks at 2T1 again, so the reading is dropped. The comparators trip at 27/36 and 7/36
of VDD (1.35 V and 0.35 V at 1.8 V), and a lock reached before the timeout is kept wherever VC sits.

A timeout raises ``lock_fail`` only where no search step can follow it:

* a reading of neither comparator, or of both,
* a confirmed reading that would leave the ends or enter a rejected position (the search stops),
* a timeout with the range override set or after the search has stopped.

``lock_fail`` stays high through the retries that follow and falls at the next lock.

The positions run T0 to T3 and then 2T0 to 2T3, so ``vc_high`` at T3 falls back to 2T0 and
``vc_low`` at 2T0 to T3. A step rejects the position it leaves and never enters a rejected one,
which ends any search within seven steps. After a stopped search the loop keeps retrying at the
last code with ``lock_fail`` high, as it would without the search. With the band override set the
search stays in that band.

The code found is kept per band (the band the count picks) and reused on a restart while the count
stays in the same initial-code bin. A count in a new bin takes the table's code and clears the
search. With the range override set, ``rng`` follows CTRL bits 6:5 and only HOLD strobes the
comparators.

The search relies on the pump driving VC towards VDD when the code is too slow. In the T band it
does not do so when the line at VDD is already longer than T. The first feedback edge then pairs
with the ``tap0`` edge one period late, the detector asks for more delay, and VC falls until the
line either stops short of 2T or settles there with quiet flags. Both end with a line longer than
1.25 T, where the harmonic sample reads high, and a T-band start from a line shorter than T never
gets there. So in the T band a high harmonic sample turns the reading into ``vc_high`` whatever
the comparators say, and a harmonic restart during ACQUIRE is taken as the same reading, because
a line that settles at 2T never reaches the timeout. The step then needs three such readings, as
any T-band step does. For example, a code stretched to 1.15 T at VDD at 546 MHz steps from T2 to
T3 and locks there (``range_long_line_timeout`` and ``range_long_line_harmonic``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``clk``, ``rst_n``
     - in
     - 50 MHz system clock, asynchronous active-low reset (released through a synchroniser)
   * - ``presc_clk``
     - in
     - prescaled input clock, fin/8
   * - ``up_wide``, ``dn_wide``
     - in
     - detector error beyond the window, levels
   * - ``slip``
     - in
     - reference edge while up was high, sticky until ``run`` falls
   * - ``harm``
     - in
     - c2 sampled at c0's rising edge
   * - ``vc_high``, ``vc_low``
     - in
     - VC comparators, latched on ``vc_strobe`` (VC above 27/36 of VDD, below 7/36 of VDD)
   * - ``rng[2:0]``
     - out
     - range code, thermometer
   * - ``vc_strobe``
     - out
     - comparator strobe, 2 cycles a reading, every 4 cycles in HOLD and once in SENSE
   * - ``swap``
     - out
     - take the other D reading at this start
   * - ``clk_en``
     - out
     - input clock gate enable (retimed again in ``clkin``)
   * - ``preset``
     - out
     - VC driven to VDD
   * - ``run``
     - out
     - dividers and detector released, 2 cycles after ``clk_en``
   * - ``band``
     - out
     - 1 selects the 2T band
   * - ``freeze``
     - out
     - pump off, VC held
   * - ``locked``, ``band_fail``, ``lock_fail``, ``ref_lost``
     - out
     - status, as in the STATUS register
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[3:0]``, ``pwdata[31:0]``
     - in
     - register bus, APB-style without wait states
   * - ``prdata[31:0]``
     - out
     - read data, selected by ``paddr``

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
     - Description
   * - 0x0
     - CTRL
     - 0 enable, 1 band override enable, 2 override band (1 = 2T), 3 restart (write 1, reads 0),
       4 range override enable, 6:5 override code, 15:8 preset hold in system cycles
     - 0x1001
     - A write of enable = 0 gates the clock, then holds the detector in reset with VC preset.
       The override is taken at the next MEASURE.
   * - 0x4
     - STATUS
     - 0 locked, 1 band, 2 band_fail, 3 lock_fail, 4 ref_lost, 5 search running, 7:6 range code,
       11:8 sequencer state (FILL is 4, SENSE is 8), 12 swap
     - 0x0
     - read only, the flags follow the sequencer
   * - 0x8
     - COUNT
     - 9:0 counts in the last finished window
     - 0x0
     - read only
   * - 0xC
     - RANGE
     - 7:0 T-band entry, 15:8 2T-band entry (each 0 valid, 1 band found, 3:2 code, 5:4 bin),
       23:16 rejected positions, 24 search stopped
     - 0x0A08
     - read only

d_cosim wrapper
---------------

The transistor loop benches run the RTL through ngspice's d_cosim, wrapped in
``rtl/dll_ctrl_cosim.sv`` with one input and one output vector. The first node of each d_cosim
node list is the top bit of its vector.

.. list-table::
   :header-rows: 1

   * - Vector
     - Nodes, top bit first
   * - ``inputs[11:0]``
     - ``clk``, ``rst_n``, ``presc_clk``, ``up_wide``, ``dn_wide``, ``slip``, ``harm``,
       ``band_select``, ``vc_high``, ``vc_low``, ``range_select1``, ``range_select0``
   * - ``outputs[10:0]``
     - ``clk_en``, ``preset``, ``run``, ``band``, ``freeze``, ``locked``, ``rng2``, ``rng1``,
       ``rng0``, ``vc_strobe``, ``swap``

A few cycles after reset the wrapper writes CTRL with the band override set to ``band_select``,
the range override set to ``range_select`` and a preset hold of 1 cycle. The band measurement
(2.56 us) and a range search are far too long for a transistor run, so the benches choose both.

The transistor loop benches drive the IP's controls from these outputs through kit buffers, and
feed the comparators on the top level back as ``vc_high`` and ``vc_low``, so HOLD ends on the
transistor comparator. ``tests/logic/cosim_check.spice`` runs the wrapper alone with band 2T and
code 1, and holds ``vc_high`` low until 300 ns so that HOLD must outlast its minimum.

Verification
------------

``python3 -B -m quorum_taps.logic_bench`` (the ``logic`` bench of the sign-off configuration)
runs everything below and prints ``failures`` and ``unknown_outputs``. A Verilator ``-Wall`` lint
warning or a Yosys warning counts as a failure.

The cocotb bench (``tests/logic/bench.py``) drives the RTL in Icarus and closes its loops around
``StartupLoop`` from ``quorum_taps.startup``, stepping it to each system clock edge.
``StartupLoop`` is the model's ``PhaseLoop`` with the start-up in edge detail:

* ``clk_en`` reaches the line through two flops on the input clock, and the first pulse into the
  line at rest never reaches c5,
* ``run`` reaches the feedback divider's toggle through two flops on ``tap5`` (it must lead an
  edge by 50 ps), and the first feedback edge starts the detector,
* the reference divider starts on the first ``tap0`` edge after that edge when the reading says
  D above T, on the second when below, and always on the first in the T band,
* the reading's threshold lies between T - 50 ps and T - 10 ps, placed by a seeded draw, and a
  case can force the reading or make it wrong at every start, while ``swap`` inverts it,
* the pump stops while ``locked`` and either window flag are high, as the top-level gate does.

The model takes ``preset``, ``run``, ``band``, ``clk_en``, ``freeze``, ``locked``, ``swap`` and
the range code from the RTL and returns the window flags, ``slip``, ``harm`` and the prescaled
edges. The bench latches the comparators on the rising edge of ``vc_strobe`` from the model's VC,
with the ladder's trips at 27/36 and 7/36 of VDD. The parameters are the model's typed-in figures
from ``design_parameters``, tt unless a case says otherwise. The start-up cases stretch one
code's curve (``shaped_parameters``) so that the line has a chosen length at VDD and locks at
0.8 V with a chosen G, and place the release at eight phases of the input period. Each restart
keeps its release phase, as coherent clocks would.

Every case also checks the order of the controls on every cycle. Band and ``rng`` move only with
``clk_en`` low in both samples, and ``run`` falls and ``preset`` rises only with ``clk_en`` low in
both. ``clk_en`` rises only on a high VC reading and together with ``preset`` falling, and ``run``
rises only after 2 cycles with the clock open. ``swap`` moves only with the clock gated or falls
at lock, and it is never high at a start whose band or code differs from the start before.
``rng`` is a thermometer code, ``freeze`` is never high with ``clk_en``, no strobe comes in lock,
and no output may be unknown. At every start the gate must have passed at least 8 input pulses
before ``run`` rose (14 at 400 MHz and 30 at 800 MHz in the model). A lock counts only if the
model's last error is within the specification's 25 ps and the line delay is within 3% of T or
2T. That is tighter than the flag windows (59, 87 and 38 ps at tt, ss and ff) on purpose, because
a line that ends just short of the lock point keeps both flags quiet. The range cases take the band
and code they must end at from the model's ``edge_code`` in the band the count picks, or in the 2T
band where the T band cannot reach 546 MHz and up.

Results
-------

The results below come from ``signoff sim signoff/quorum_taps.toml logic --corner tt`` in the run
folder ``build/logic2/run4``, on the RTL (Icarus 13, cocotb 2.1.0, ngspice 45 for the d_cosim check).
The loops were closed around the model's typed-in figures, which come from schematic block benches
on the present cell, bias generator, pump and loop capacitor, in the runs named in
``quorum_taps/model.py`` and in the model document. No transistor was simulated in this run. The
bench ran 66 cases and found no failed check. Verilator and Yosys were clean. The bench took 77 s of
CPU time. Lock times count system cycles from the start of the case or from the change that the
case makes.

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
     - Result
   * - ``lock_400``, ``lock_546``, ``lock_555``, ``lock_565``, ``lock_574``, ``lock_800``
     - lock in the band the count picks, count read back, no failure flags
     - pass (228 to 232 cycles)
   * - ``lock_400_system_fast``, ``_slow``, ``lock_800_system_fast``, ``_slow``
     - band edges with the system clock 100 ppm off each way
     - pass
   * - ``out_of_range_300``, ``out_of_range_1000``
     - ``band_fail`` held, clock gated, ``run`` low, no ``ref_lost``
     - pass
   * - ``reference_loss``
     - input stopped for 2 us in lock at 480 MHz, VC within 10 mV of its value before the stop
       until the restart, ``freeze`` and ``ref_lost`` within 20 cycles, relock
     - pass (VC moved 2.3 mV)
   * - ``missing_pulse_480``, ``missing_pulse_800``
     - one input pulse dropped in lock, lock kept, pump stopped only while the flag is set
     - pass (pump stopped for 4.1 ns and 3.7 ns)
   * - ``reference_gap_50ns``
     - 50 ns gap at 560 MHz, restart and relock at T without ``ref_lost``
     - pass
   * - ``frequency_555_to_600``, ``frequency_565_to_480``
     - restart on a band change and relock in the other band
     - pass
   * - ``hysteresis_555_to_570``
     - a move inside the overlap keeps the lock and the band
     - pass
   * - ``frequency_780_to_850``
     - restart, ``band_fail``, clock stays gated
     - pass
   * - ``lost_pairing_locked_800``
     - one feedback edge dropped after lock, restart and relock at 2T
     - pass
   * - ``lost_pairing_acquiring_800``
     - edge dropped during acquisition, VC still past a comparator trip with a constant error, a
       comparator reading after the timeout, relock without ``lock_fail``
     - pass (VC 1.726 V, +191 ps)
   * - ``harmonic_546_fast_corner``
     - overrides to 2T and to the code of ``edge_code`` with ``design_parameters("ff")``, dropped
       edge in lock, relock at 2T within two restarts
     - pass (relock after one restart)
   * - ``harmonic_546_short_line``
     - the same on a tt line stretched to 0.40 T at VDD at code 2
     - pass (relock after one restart)
   * - ``harmonic_forced``
     - one wrong ``harm`` cycle ignored, three restart the loop with ``swap`` set, which the lock
       clears
     - pass
   * - ``swap_rules``
     - ``swap`` after a harmonic restart at the same band and code (the code of ``edge_code`` at
       800 MHz), cleared at lock, and low at a start with a new code or band
     - pass
   * - ``hold_minimum``
     - HOLD with a 40-cycle and a 0-cycle minimum and VC reading high at once
     - pass (44 and 4 cycles)
   * - ``hold_waits_for_vc_high``
     - comparator reading low for 150 and 400 cycles, clock gated until it reads high,
       ``lock_fail`` after the timeout in HOLD only
     - pass (clock opened 8 and 6 cycles after the reading, ``lock_fail`` after 256 cycles)
   * - ``slip_while_acquiring``
     - a one-cycle ``slip`` during acquisition restarts the loop
     - pass
   * - ``band_change_order``
     - band switch from T to 2T, override held until a restart
     - pass
   * - ``register_enable``
     - CTRL reset value, STATUS in lock, disable and enable again
     - pass
   * - ``range_400_tt`` to ``range_800_tt``
     - search from the table's code to a true lock at 400, 480, 546, 574 and 800 MHz, at the
       band and code of ``edge_code``
     - pass (T0, T1, T2, 2T0, 2T1, each at the table's code)
   * - ``range_400_ss`` to ``range_800_ss``
     - the same at ss
     - pass (T0, T1, T2, 2T0, 2T1, each at the table's code)
   * - ``range_400_ff`` to ``range_800_ff``
     - the same at ff
     - pass (T0, T0 after one step from T1 in 1516 cycles, T1 after one step from T2 in 1519
       cycles, 2T0, 2T1)
   * - ``range_initial_code``
     - the table's code is on ``rng`` when the clock opens
     - pass
   * - ``range_override``
     - CTRL bits 6:5 hold the code, no strobe with the clock running
     - pass
   * - ``range_lost_pairing``
     - edge dropped during acquisition at 700 MHz, a reading towards an open position,
       relock with the code held and no rejected position
     - pass (``vc_high`` at 2T1)
   * - ``range_overshoot``
     - VC moved 10% past the lock point two cycles into ACQUIRE, lock within 420 cycles with no
       strobe and no code change
     - pass (lock 72 cycles after the move)
   * - ``restart_clears_search``
     - a restart written during ACQUIRE after the search stopped at T0 (250 MHz) clears it, and
       the next timeout reads the comparators again
     - pass
   * - ``range_steps_past_the_other_reading``
     - 480 MHz with the band override at 2T, search from 2T2 down to the code of ``edge_code``,
       where after each timeout the other reading ends in a harmonic restart or a reading of its own
     - pass (2T0 after 1328 cycles)
   * - ``range_long_line_timeout``, ``range_long_line_harmonic``
     - 546 MHz on the ss figures with the table's T-band code stretched to 1.15 T at VDD, and to
       1.5 T or 2 T at 0.8 V, so that each start ends in a timeout or in a harmonic restart; the
       search must step up to the setting of ``edge_code``
     - pass (T3 after one step from T2, 1518 and 783 cycles)
   * - ``range_new_bin``
     - a move from 800 to 600 MHz takes the new bin's code
     - pass
   * - ``start_2t_0p90``, ``start_2t_t_minus_20ps``, ``start_2t_t_plus_20ps``, ``start_2t_1p35``,
       ``start_2t_2t_minus_20ps`` (800 MHz), ``start_t_0p60`` (500 MHz)
     - release at eight phases of the period, lock at the band's multiple with no restart (one
       allowed at T - 20 ps)
     - pass, no restart at any phase
   * - ``start_2t_t_plus_20ps_wrong``, ``start_2t_1p35_wrong``, ``start_2t_0p90_wrong``,
       ``start_2t_t_minus_20ps_wrong``
     - the same with the reading wrong at every start, relock at 2T after one restart
     - pass, one restart at every phase
   * - ``start_2t_0p40_gain_floor``
     - a start from 0.40 T at 546 MHz with G = 0.025, no restart
     - pass (112 cycles at every phase)

The model raises ``slip`` only together with a held window flag, so ``slip_while_acquiring`` drives
the input for one cycle itself. ``harmonic_forced`` does the same for ``harm``, because the restart
after a lost edge may come from a held window flag before the harmonic check sees a wrong sample. A
feedback edge lost in the T band only slips the detector by one cycle and the loop locks as usual,
so both lost-pairing cases during acquisition run in the 2T band. At the restart that ends
``reference_loss``, ``locked`` falls one cycle before ``run`` does, so the pump runs on the held
``dn_wide`` for that cycle and VC falls to 0.61 V before the preset (the case run alone in
``build/logic/dev_loss``, traced in ``build/logic/trace_loss``). The lock was already given up by
then.

Each rule of the sequencer was also broken on a copy of the RTL or of ``StartupLoop`` and the
cases that cover it run there (run folders ``build/logic/mut/NAME/run``). Every change was caught.

.. list-table::
   :header-rows: 1

   * - Change on the copy
     - Failed checks
   * - restart clear tested after the ACQUIRE clear
     - ``restart_clears_search`` (search cleared, searched again)
   * - HOLD ends on the counter alone
     - ``hold_waits_for_vc_high`` (4)
   * - HOLD ends on the reading alone
     - ``hold_minimum`` (hold 40)
   * - harmonic check without the quiet flags
     - ``start_2t_0p40_gain_floor``, ``harmonic_546_short_line`` (4)
   * - harmonic restart after one wrong cycle
     - ``harmonic_forced`` (one cycle ignored)
   * - ``swap`` kept across a new band or code
     - ``swap_rules`` (3)
   * - ``swap`` never set
     - the four ``_wrong`` start cases, ``swap_rules``, ``harmonic_forced`` (6)
   * - slip before lock without the other reading
     - ``start_2t_1p35_wrong``
   * - no FILL (``clk_en`` and ``run`` rise together)
     - ``lock_400``, ``lock_800`` (order, line filled before run)
   * - no fast pump gate in the model
     - ``reference_loss``, ``missing_pulse_480``, ``missing_pulse_800`` (7)
   * - a latched pump gate in the model
     - ``missing_pulse_480``, ``missing_pulse_800`` (pump running)
   * - one unpaired reading for both D readings
     - ``range_steps_past_the_other_reading`` (lock, setting)
   * - a restart for the other reading drops the unpaired reading
     - ``range_steps_past_the_other_reading``, ``range_800_ff`` (lock, setting)
   * - no high harmonic sample at the T-band reading (``build/logic2/mut_no_sense_harm``)
     - ``range_long_line_timeout`` (setting, the search ends at T1)
   * - no harmonic restart taken as a reading (``build/logic2/mut_no_harm_step``)
     - ``range_long_line_harmonic`` (lock, setting, stuck at T2)
   * - neither, the RTL before the rule (``build/logic2/mut_norule``)
     - ``range_long_line_timeout``, ``range_long_line_harmonic`` (3)

The reset test (``tests/logic/reset_tb.sv``, Icarus) holds reset with no reference, releases it,
runs 200 cycles without and 400 cycles with a reference, and reads every register. No output bit
was unknown (``unknown_outputs = 0``) in the same run. With the reset of ``swap`` removed on a
copy it reports that bit (``unknown_outputs = 1``).

The d_cosim check ran ``tests/logic/cosim_check.spice`` with ``dll_ctrl_cosim`` in Icarus in the
same run. After reset release at 45 ns, the band, the range code (code 1) and the first strobe
came at 190 ns. ``vc_high`` rose at 300 ns, ``preset`` fell and ``clk_en`` rose 2.5 cycles later
at 350 ns, and ``run`` rose at 390 ns. ``locked`` rose 65.8 cycles after ``dn_wide`` cleared, and
``vc_strobe`` never rose with the clock running.

Planted faults
--------------

Each fault was applied to a copy of the tree and the same bench run there.

.. list-table::
   :header-rows: 1

   * - Fault
     - Run folder
     - Failed checks
     - Cases that caught it
   * - none
     - ``build/logic2/run4``
     - 0
     -
   * - ``band_follows_count`` (the band loads from every window)
     - ``build/logic2/fault_band_follows_count/run``
     - 13
     - ``hysteresis_555_to_570`` (band moved in lock), ``harmonic_546_fast_corner`` and
       ``harmonic_546_short_line`` (lock dropped), ``range_steps_past_the_other_reading``
   * - ``range_single_reading`` (a single reading steps the code)
     - ``build/logic2/fault_range_single_reading/run``
     - 10
     - ``range_lost_pairing`` (code moved from 2T1), ``start_2t_t_plus_20ps_wrong`` (lock
       error at every release phase)

The block has not been through the OpenROAD flow here.
