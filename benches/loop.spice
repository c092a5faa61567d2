loop: closed loop in the 2T band at 800 MHz from VC preset
* The range code comes through the override, at the code where the VC comparators' search settles
* at 800 MHz: 3 at tt and ss, 2 at ff, where code 3 settles with VC near 0.27 V, under the low
* comparator. The header names no corner, so the fast corner is told by its 1.89 V supply.
.param fin=800e6 bandlevel=1 ripple=9m tripple=660n code={vdd > 1.85 ? 2 : 3}
.include loop_setup.spice

.control
set num_threads=1
* The XSPICE bridges would cut trtol to 1 for the whole circuit. At tt the analog default of 7
* moved the static error by 1.4 ps and halved the run time, and at ff only 7 finishes in time.
set xtrtol=7
set wr_singlescale
set wr_vecnames
* the control block's RTL, compiled into the run folder
shell iverilog -g2012 -o dll_ctrl_cosim.vvp $ROOT/rtl/dll_sync.sv $ROOT/rtl/dll_ctrl.sv $ROOT/rtl/dll_ctrl_cosim.sv

* acquisition to 660 ns, then 100 ns in lock with 18 mV peak to peak at 50 MHz on the supply
* The ripple window runs on in the same transient, because Icarus under d_cosim cannot be
* restarted by a second analysis. The post judges lock up to 660 ns and jitter from 680 ns.
tran 20p 760n 0 25p
let ref = v(xdll.ref)
let fed = v(xdll.fed)
let up = v(xdll.up)
let dn = v(xdll.dn)
let vc = v(xdll.vc)
wrdata loop.txt ref fed up dn v(up_wide) v(dn_wide) vc v(vdd) i(vsup) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(clk_in) v(harm)
wrdata loop_ripple.txt v(vdd) vc v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9)
rusage time
.endc
.end
