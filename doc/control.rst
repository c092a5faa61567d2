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

1. ``clk_en`` falls (state STOP). One cycle later ``run`` falls and ``preset`` rises, and a fresh
   window starts (MEASURE). When the window ends in range, the band is set, still with ``clk_en``
   low.
2. After the preset hold (CTRL bits 15:8, 16 cycles by default) ``preset`` falls and ``run``
   rises together (ARM).
3. One cycle later ``clk_en`` rises (ACQUIRE).
4. Lock is declared after 64 consecutive cycles with both synchronised window flags low (LOCKED).

``run`` and ``preset`` only move when ``clk_en`` has been low for a whole cycle, and the band only
moves at the end of MEASURE, so a band switch can never glitch a divider or an output. From a
power-up at tt the lock flag rises about 225 system cycles (4.5 us) after reset, of which
128 cycles are the band measurement.

Supervision
-----------

Every restart goes back to step 1 with a fresh measurement. The causes are:

* a window flag held for 2 cycles after lock,
* ``slip`` during acquisition or after lock,
* the harmonic sample disagreeing with the band for 2 cycles after lock (``harm`` must be high in
  the 2T band and low in the T band),
* a window count outside the current band's range during acquisition or after lock,
* no lock within 256 cycles of ``clk_en`` rising (the lock timeout, see below),
* a write of the restart bit.

When the count stops moving for 8 cycles the block enters LOST. It gates the clock and raises
``freeze`` and ``ref_lost``, and a cycle later it drops ``run`` and ``preset``, so the pump holds
VC. When edges return it goes straight to MEASURE. A very slow input keeps moving the count now
and then, so after edges return the measurement runs its whole window even when the count
pauses, and such an input ends in ``band_fail`` rather than in a cycle through LOST. A short gap in the
reference (50 ns at 560 MHz) is caught earlier by the held ``dn_wide`` flag and restarts the loop
without entering LOST.

With the band override set the sequencer skips the measurement and takes the band from the
register, and the count no longer restarts the loop. The d_cosim wrapper uses this for the loop
bench, because a 2.56 us measurement is too long for a transistor run.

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
     - below 142, 142 to 169, 170 and up
     - 1, 2, 3
   * - 2T
     - below 195, 195 to 221, 222 to 244, 245 and up
     - 0, 1, 2, 3

The window flags never choose the code. On a lock timeout the block enters SENSE with ``clk_en``
still high, raises ``vc_strobe`` for 2 cycles, and reads the synchronised ``vc_high`` and
``vc_low`` 4 cycles after the strobe rose. A reading only steps the code when the previous timeout,
at the same code and with a restart in between, gave the same reading. ``vc_high`` steps up and
``vc_low`` steps down, and each step restarts from step 1. A lock, or a restart for any other
cause, drops an unpaired reading, so an overshoot or a lost pairing never moves the code. For
example, a feedback edge lost during acquisition at 700 MHz holds VC at VDD until the timeout.
The reading says ``vc_high`` at 2T2, but the restart clears the lost pairing and the loop locks
at 2T2 again, so the reading is dropped.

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
search. With the range override set, ``rng`` follows CTRL bits 6:5 and no strobe is raised.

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
     - VC comparators, latched on ``vc_strobe`` (VC above VDD - 0.45 V, below 0.35 V)
   * - ``rng[2:0]``
     - out
     - range code, thermometer
   * - ``vc_strobe``
     - out
     - comparator strobe, 2 cycles a reading, low outside the search
   * - ``clk_en``
     - out
     - input clock gate enable (retimed again in ``clkin``)
   * - ``preset``
     - out
     - VC driven to VDD
   * - ``run``
     - out
     - detector and band dividers released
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
       11:8 sequencer state (SENSE is 8)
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
   * - ``outputs[9:0]``
     - ``clk_en``, ``preset``, ``run``, ``band``, ``freeze``, ``locked``, ``rng2``, ``rng1``,
       ``rng0``, ``vc_strobe``

A few cycles after reset the wrapper writes CTRL with the band override set to ``band_select``,
the range override set to ``range_select`` and a preset hold of 1 cycle. The band measurement
(2.56 us) and a range search are far too long for a transistor run, so the benches choose both.

In ``benches/loop_setup.spice``, shared by lock_t and loop, the deck's ``code`` parameter sets
``range_select1`` and ``range_select0``, and the RTL's ``rng`` outputs drive the line's range
inputs through kit buffers, like the other controls. lock_t runs at code 2 and loop at code 3.
The comparators are not yet on the line, so ``vc_high`` and ``vc_low`` are tied low, and
``vc_strobe`` only drives a 2 fF load. Note that ``rng`` leaves its reset code (2) at the end of
the wrapper's MEASURE, about 60 ns before ``clk_en`` rises, so at code 3 the bias has that long
to settle while VC is preset. ``benches/cosim_check.spice`` runs the wrapper alone with band 2T
and code 1.

Verification
------------

``python3 -B -m quorum_taps.logic_bench`` (the ``logic`` bench of the sign-off configuration)
runs everything below and prints ``failures`` and ``unknown_outputs``. A Verilator ``-Wall`` lint
warning or a Yosys warning counts as a failure.

The cocotb bench (``tests/logic/bench.py``) drives the RTL in Icarus and closes its loops around
``PhaseLoop`` from ``quorum_taps.model``, stepping the model to each system clock edge. The model
takes ``preset``, ``run``, ``band``, ``clk_en``, ``freeze`` and the range code from the RTL and
returns the window flags, ``slip``, ``harm`` and the prescaled edges. The bench latches the
comparators on the rising edge of ``vc_strobe`` from the model's VC, with trip points at
VDD - 0.45 V and 0.35 V. The parameters are the model's typed-in figures from
``design_parameters``, tt unless a case says otherwise. Every case also checks the order of the
controls on every cycle (band, ``rng``, ``run`` and ``preset`` only move with ``clk_en`` low in
both samples, ``clk_en`` rises only after ``run``, ``rng`` is a thermometer code, no strobe in
lock) and that no output is unknown. A lock counts only if the model's last error is within the
specification's 25 ps and the line delay is within 3% of T or 2T. That is tighter than the 60 ps
window behind the flags on purpose, because a line that ends just short of the lock point keeps
both flags quiet.

Results
-------

The results below come from ``signoff sim signoff/quorum_taps.toml logic --corner tt`` in the run
folder ``build/logic_final``, on the RTL (Icarus 13, cocotb 2.1.0, ngspice 45 for the d_cosim
check). The loops were closed around the model's typed-in figures for tt and ss (ss from the
schematic block benches at every code), so no transistor was simulated in this run. The bench
ran 45 cases and found 8 failed checks in 7 of them. Verilator and Yosys were clean.

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
     - Result
   * - ``lock_400``, ``lock_546``, ``lock_555``, ``lock_565``, ``lock_574``, ``lock_800``
     - lock in the band the count picks, count read back, no failure flags
     - pass (223 to 227 cycles)
   * - ``lock_400_system_fast``, ``_slow``, ``lock_800_system_fast``, ``_slow``
     - band edges with the system clock 100 ppm off each way
     - pass
   * - ``out_of_range_300``, ``out_of_range_1000``
     - ``band_fail`` held, clock gated, ``run`` low, no ``ref_lost``
     - pass
   * - ``reference_loss``
     - input stopped for 2 us at 480 MHz, ``freeze`` and ``ref_lost`` within 20 cycles, VC held, relock
     - pass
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
     - edge dropped during acquisition, VC at a rail with a constant error, a comparator reading
       after the timeout, relock without ``lock_fail``
     - pass (VC 1.759 V, +633 ps)
   * - ``harmonic_546_fast_corner``
     - override to 2T with ``design_parameters("ff")``, dropped edge, relock at 2T
     - missed, the model has no ff figures
   * - ``harmonic_forced``
     - one wrong ``harm`` cycle ignored, three restart the loop
     - pass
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
     - search from the table's code to a true lock at 400, 480, 546, 574 and 800 MHz
     - pass, each at the table's code (T1, T2, T3, 2T0, 2T3)
   * - ``range_400_ss``, ``range_546_ss``, ``range_574_ss``, ``range_800_ss``
     - the same at ss
     - pass, at T1, 2T0 (after two readings at T3), 2T0 and 2T3
   * - ``range_480_ss``
     - the same at 480 MHz, expecting the 2T band at ss
     - missed (band, multiple), see below
   * - ``range_400_ff`` to ``range_800_ff``
     - the same at ff
     - missed, the model has no ff figures
   * - ``range_initial_code``
     - the table's code is on ``rng`` when the clock opens
     - pass
   * - ``range_override``
     - CTRL bits 6:5 hold the code, no strobe
     - pass
   * - ``range_lost_pairing``
     - edge dropped during acquisition at 700 MHz, a reading towards an open position (2T3),
       relock with the code held and no rejected position
     - pass (``vc_high`` at 2T2)
   * - ``range_overshoot``
     - a start 10% past the lock point locks again without a reading or a code change
     - pass
   * - ``range_new_bin``
     - a move from 800 to 700 MHz takes the new bin's code
     - pass

``range_480_ss`` stays a listed miss. The search starts at T2, which cannot reach 480 MHz at ss,
takes two ``vc_high`` readings and steps to T3, where the loop locks in the T band after 1031
cycles with a 5.2 ps error. The case expects the 2T band. In the ss figures T3 reaches 480 MHz
only at VC = 1.39 V, above the comparator's trip point (1.26 V at a 1.71 V supply) and outside
the usable range, which ends at 1.31 V. 2T0 would lock there at 0.84 V. The search reads the
comparators only after a timeout, so a lock at T3 is never read. Whether such a lock should stand
or be stepped on to 2T is a decision for the range search and not for the case, so the case keeps
its expectation.

The model raises ``slip`` only together with a held window flag, so ``slip_while_acquiring``
drives the input for one cycle itself. ``harmonic_forced`` does the same for ``harm``, because
the restart after a lost edge may come from a held window flag before the harmonic check sees a
wrong sample. A feedback edge lost in the T band only slips the detector by one cycle and the
loop locks as usual, so both lost-pairing cases during acquisition run in the 2T band.

The reset test (``tests/logic/reset_tb.sv``, Icarus) holds reset with no reference, releases it,
runs 200 cycles without and 400 cycles with a reference, and reads every register. No output bit
was unknown (``unknown_outputs = 0``) in the same run.

The d_cosim check ran ``benches/cosim_check.spice`` with ``dll_ctrl_cosim`` in Icarus in the same
run. After reset release at 45 ns, the band and the range code (code 1) were set at 190 ns,
``preset`` fell and ``run`` rose at 230 ns, ``clk_en`` rose at 250 ns, and ``locked`` rose 66
cycles after ``dn_wide`` cleared. ``vc_strobe`` stayed low with the range override set.

Through ``benches/loop_setup.spice`` the RTL drives the range code of the transistor loop.
lock_t at tt (run folder ``build/logic_lock_t_tt``, schematic, code 2 from the override) locked
in 98 cycles from a -511 ps start with no overshoot, 7.3 ps of static error at VC = 0.970 V and
3.50 mW.

Planted faults
--------------

Each fault was applied to a copy of the tree and the same bench run there at tt.

.. list-table::
   :header-rows: 1

   * - Fault
     - Run folder
     - Failed checks
     - Cases that caught it
   * - none
     - ``build/logic_final``
     - 8
     -
   * - ``range_single_reading`` (a single reading steps the code)
     - ``build/logic_fault_range_single_reading/run``
     - 10
     - ``range_lost_pairing`` (code moved from 2T2), ``lost_pairing_acquiring_800`` (``lock_fail``
       raised at 2T3)
   * - ``band_follows_count`` (the band loads from every window)
     - ``build/logic_fault_band_follows_count/run``
     - 15
     - ``reference_gap_50ns``, ``hysteresis_555_to_570``, ``range_546_ss``

The sign-off faults check needs the bench to pass without the fault first, which it does not do
while the misses above stand. The block has not been through the OpenROAD flow here.
