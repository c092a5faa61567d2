loop: closed loop in the 2T band at 800 MHz from VC preset
* The RTL drives the range code onto the line, written through its override at a fixed code: 3 at
* tt and ss, and at ff the table's code 1, which locks near VC 1.0 V. The control block itself
* starts 800 MHz on code 1 at every corner. The header names no corner, so the fast corner is told
* by its 1.89 V supply.
.param fin=800e6 bandlevel=1 code={vdd > 1.85 ? 1 : 3}
.include loop_setup.spice

* input clock through a 50 ohm source with equal edges
* A kit buffer as the driver stretches the high time by about 17.5 ps at tt, which moves every
* odd phase by the same amount, so the clock comes from a plain source impedance. The source is a
* saturated sine with the 32 ps 10 to 90% edges of a 40 ps ramp. A pulse source puts four corners
* in every input cycle, each one a breakpoint where ngspice restarts at a tenth of the step, and
* they cost about a quarter of the run's time points. clkpulses stops the input in the low half
* after that many pulses for a loss-of-reference run, and 0 runs it on.
.param clkpulses=0
.param clkedge={2.197/(6.2831853*fin*32p)} tclkstop={clkpulses > 0 ? 0.5n+(clkpulses-0.25)/fin : 1}
Bclk clk_src 0 V = {vdd/2}*(1+tanh({clkedge}*sin({6.2831853*fin}*(time-0.5n))))*(time < {tclkstop} ? 1 : 0)
.include loop_rtl.spice

* The ripple follows the includes, because the set-up's own default would override it.
.param ripple=9m tripple=610n

.control
set num_threads=1
* The XSPICE bridges would cut trtol to 1 for the whole circuit. At tt the analog default of 7
* moved the static error by 1.4 ps and halved the run time, and at ff only 7 finishes in time.
set xtrtol=7
set wr_singlescale
set wr_vecnames
* the control block's RTL, compiled into the run folder
shell iverilog -g2012 -o dll_ctrl_cosim.vvp $ROOT/rtl/dll_sync.sv $ROOT/rtl/dll_ctrl.sv $ROOT/rtl/dll_ctrl_cosim.sv

* acquisition to 610 ns, then 22 ns with 18 mV peak to peak at 50 MHz on the supply
* The lock run ends once the slowest corner has held lock for its 100 comparisons (about 250 ns).
* The ripple window runs on in the same transient, because Icarus under d_cosim cannot be
* restarted by a second analysis. The post judges lock up to 610 ns and jitter from 611 ns.
tran 20p 632n 0 25p
let ref = v(xdll.ref)
let fed = v(xdll.fed)
let up = v(xdll.up)
let dn = v(xdll.dn)
let vc = v(xdll.vc)
wrdata loop.txt ref fed up dn v(up_wide) v(dn_wide) vc v(vdd) i(vsup) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(clk_in) v(harm)
wrdata loop_start.txt v(clk_en) v(run) v(swap) v(locked) v(vc_high) v(xdll.tap0) v(xdll.tap5) v(xdll.first) v(xdll.fedseen) v(xdll.refseen) v(xdll.tapread)
wrdata loop_ripple.txt v(vdd) vc v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9)
rusage time
.endc
.end
