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
* no lock within 256 cycles of ``clk_en`` rising, which also raises ``lock_fail``,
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
       15:8 preset hold in system cycles
     - 0x1001
     - A write of enable = 0 gates the clock, then holds the detector in reset with VC preset.
       The override is taken at the next MEASURE.
   * - 0x4
     - STATUS
     - 0 locked, 1 band, 2 band_fail, 3 lock_fail, 4 ref_lost, 10:8 sequencer state
     - 0x0
     - read only, the flags follow the sequencer
   * - 0x8
     - COUNT
     - 9:0 counts in the last finished window
     - 0x0
     - read only

The d_cosim wrapper ``rtl/dll_ctrl_cosim.sv`` has one input vector (``clk``, ``rst_n``,
``presc_clk``, ``up_wide``, ``dn_wide``, ``slip``, ``harm``, ``band_select``) and one output
vector (``clk_en``, ``preset``, ``run``, ``band``, ``freeze``, ``locked``), in the order of the
d_cosim node lists. A few cycles after reset it writes CTRL with the override set to
``band_select`` and a preset hold of 1 cycle. ``benches/cosim_check.spice`` shows how to compile
it into the run folder and connect it through bridges.

Verification
------------

``python3 -B -m quorum_taps.logic_bench`` (the ``logic`` bench of the sign-off configuration)
runs everything below and prints ``failures`` and ``unknown_outputs``. A Verilator ``-Wall`` lint
warning or a Yosys warning counts as a failure.

The cocotb bench (``tests/logic/bench.py``) drives the RTL in Icarus and closes its loops around
``PhaseLoop`` from ``quorum_taps.model``, stepping the model to each system clock edge. The model
takes ``preset``, ``run``, ``band``, ``clk_en`` and ``freeze`` from the RTL and returns the window
flags, ``slip``, ``harm`` and the prescaled edges. The parameters are the model's typed-in figures
from ``design_parameters``, tt unless a case says otherwise. Every case also checks the order of
the controls on every cycle (band, ``run`` and ``preset`` only move with ``clk_en`` low in both
samples, ``clk_en`` rises only after ``run``) and that no output is unknown. A lock counts only if
the model's last error is within the specification's 25 ps and the line delay is within 3% of T or
2T. That is tighter than the 60 ps window behind the flags on purpose, because a line that ends
just short of the lock point keeps both flags quiet.

The results below are from ``signoff sim signoff/quorum_taps.toml logic --corner tt`` on the RTL
(Icarus 13, cocotb 2.1.0), with the model's typed-in tt figures as they stood at that run, so no
schematic was simulated. The bench found 5 failed checks, all in cases that the line of those
figures cannot lock. Its longest 2T-band cell delay is 686 ps, which reaches down to 583 MHz
against the 546 MHz that the specification asks for.

.. list-table::
   :header-rows: 1

   * - Case
     - What it checks
     - Result
   * - ``lock_400``, ``lock_546``, ``lock_555``
     - lock in the T band, count read back, no failure flags
     - pass (225 to 227 cycles)
   * - ``lock_565``
     - lock in the 2T band just above 560 MHz
     - missed, the cell would need 708 ps, so the loop times out and raises ``lock_fail``
   * - ``lock_574``
     - lock in the 2T band at the top of the overlap
     - missed, the line ends 56 ps short, inside the flags' window, so lock is declared with a
       -56 ps error
   * - ``lock_800``
     - lock in the 2T band
     - pass (224 cycles)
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
   * - ``frequency_555_to_600``
     - T band lock, then restart and relock in the 2T band
     - pass
   * - ``frequency_565_to_480``
     - 2T band, then back to the T band and relock
     - the first lock is missed as in ``lock_565``, the rest passes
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
     - edge dropped during acquisition, stuck state with VC at a rail, ``lock_fail``, relock
     - pass
   * - ``harmonic_546_fast_corner``
     - override to 2T with ``design_parameters("ff")``, dropped edge, relock at 2T
     - missed, the model has no ff figures yet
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

The model raises ``slip`` only together with a held window flag, so ``slip_while_acquiring``
drives the input for one cycle itself. ``harmonic_forced`` does the same for ``harm``, because
with the present figures the restart after a lost edge may come from a held window flag before
the harmonic check sees a wrong sample.

The reset test (``tests/logic/reset_tb.sv``, Icarus) holds reset with no reference, releases it,
runs 200 cycles without and 400 cycles with a reference, and reads every register. No output bit
was unknown (``unknown_outputs = 0``) in the same run.

The d_cosim check ran ngspice 45 with ``dll_ctrl_cosim`` in Icarus in the same run. After reset
release at 45 ns the band rose at 190 ns, ``preset`` fell and ``run`` rose at 230 ns, ``clk_en``
rose at 250 ns, and ``locked`` rose 66 cycles after ``dn_wide`` cleared.

The planted fault ``tests/faults/band_follows_count.patch`` loads the band from every finished
window. Applied to a copy by hand, it raised the count from 5 to 11 failed checks
(``hysteresis_555_to_570``, ``reference_gap_50ns`` and ``frequency_565_to_480`` saw the band move
with ``clk_en`` high). The sign-off faults check needs the bench to pass without the fault first, which it does
not do while the misses above stand.

The range-code search of the architecture's fallback is not built, so its cases are not in the
bench. The block has not been through the OpenROAD flow here.
