loop: closed loop in the 2T band at 800 MHz from VC preset
.param fin=800e6 bandlevel=1
.include loop_setup.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the control block's RTL, compiled into the run folder
shell iverilog -g2012 -o dll_ctrl_cosim.vvp $ROOT/rtl/dll_sync.sv $ROOT/rtl/dll_ctrl.sv $ROOT/rtl/dll_ctrl_cosim.sv
tran 20p 660n 0 25p
let ref = v(xdll.ref)
let fed = v(xdll.fed)
let up = v(xdll.up)
let dn = v(xdll.dn)
let vc = v(xdll.vc)
wrdata loop.txt ref fed up dn v(up_wide) v(dn_wide) vc v(vdd) i(vsup) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(clk_in) v(harm)
rusage time

* ripple run from the final VC of the acquisition
* The loop starts in lock with preset held low, so no logic acts; 18 mV peak to peak at 50 MHz
* on the IP's supply, 200 points a cycle.
let vclast = vc[length(vc) - 1]
set vclast = "$&vclast"
destroy all
alterparam vcstart = $vclast
alterparam rtl = 0
alterparam ripple = 9m
reset
tran 5p 70n 0 6.25p
wrdata loop_ripple.txt v(vdd) v(xdll.vc) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9)
rusage time
.endc
.end
