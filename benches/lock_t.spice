lock_t: closed loop in the T band at 480 MHz from VC preset
.param fin=480e6 bandlevel=0 code=2
.include loop_setup.spice

.control
set num_threads=1
* trtol stays at the 1 that the XSPICE bridges set. At 7 the T-band static error came out
* 17 ps larger at tt, against 1.4 ps in the 2T band, where the loop bench runs at 7.
set wr_singlescale
set wr_vecnames
* the control block's RTL, compiled into the run folder
shell iverilog -g2012 -o dll_ctrl_cosim.vvp $ROOT/rtl/dll_sync.sv $ROOT/rtl/dll_ctrl.sv $ROOT/rtl/dll_ctrl_cosim.sv
tran 20p 660n 0 40p
let ref = v(xdll.ref)
let fed = v(xdll.fed)
let up = v(xdll.up)
let dn = v(xdll.dn)
let vc = v(xdll.vc)
wrdata lock_t.txt ref fed up dn v(up_wide) v(dn_wide) vc v(vdd) i(vsup) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(clk_in) v(harm)
rusage time
.endc
.end
