lock_t: closed loop in the T band at 480 MHz from VC preset
* The range code comes through the override, at the code where the search settles at 480 MHz.
* On the present cell code 2 leaves the line short of T at the bottom of VC, so the search steps
* down to 1.
.param fin=480e6 bandlevel=0 code=1
.include loop_setup.spice
.include loop_rtl.spice

* input clock through a 50 ohm source with equal 40 ps edges
* The T band needs the pulse source. Its corners are breakpoints that fall at the same point of
* every 480 MHz cycle and hold the time grid to the edges, and with the saturated sine of the
* 800 MHz bench one comparison in every 9 input cycles read 24 to 29 ps.
Vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p {0.5/fin-40p} {1/fin})

.control
set num_threads=1
* The XSPICE bridges would cut trtol to 1 for the whole circuit. The analog default holds only
* while the 50 MHz system clock has no corners. A pulse's corners walk through the 480 MHz cycle,
* and each one that lands on an edge in flight moved that comparison by up to 16 ps at trtol 7.
set xtrtol=7
set wr_singlescale
set wr_vecnames
* the control block's RTL, compiled into the run folder
shell iverilog -g2012 -o dll_ctrl_cosim.vvp $ROOT/rtl/dll_sync.sv $ROOT/rtl/dll_ctrl.sv $ROOT/rtl/dll_ctrl_cosim.sv

* A 40 ps step stopped the run at 260 ns on a timestep too small inside the feedback divider's
* latch, so the step is held to 30 ps, about 70 points a cycle at 480 MHz.
tran 20p 680n 0 30p
let ref = v(xdll.ref)
let fed = v(xdll.fed)
let up = v(xdll.up)
let dn = v(xdll.dn)
let vc = v(xdll.vc)
wrdata lock_t.txt ref fed up dn v(up_wide) v(dn_wide) vc v(vdd) i(vsup) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(clk_in) v(harm)
rusage time tranpoints accept rejected traniter
.endc
.end
