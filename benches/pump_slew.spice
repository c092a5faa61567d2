pump slew bench: net pump charge while VC slews as in acquisition, and its settling after the slew
.include ../circuits/cp.spice
.include ../circuits/iref.spice

.param band_level=1
Vdd vdd 0 {vdd}
xref ibias_cp ibias_two vdd 0 iref

* reset-pulse overlap only, 120 ps at 400 MHz comparisons
Vup up_src 0 dc 0 pulse(0 {vdd} 2n 30p 30p 90p 2.5n)
Vupb upb_src 0 dc {vdd} pulse({vdd} 0 2n 30p 30p 90p 2.5n)
Vdn dn_src 0 dc 0 pulse(0 {vdd} 2n 30p 30p 90p 2.5n)
Vdnb dnb_src 0 dc {vdd} pulse({vdd} 0 2n 30p 30p 90p 2.5n)
xbup up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_2
xbupb upb_src 0 0 vdd vdd upb sky130_fd_sc_hd__buf_2
xbdn dn_src 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2
xbdnb dnb_src 0 0 vdd vdd dnb sky130_fd_sc_hd__buf_2

Vband band_src 0 dc {band_level*vdd}
Vlow low_src 0 dc 0
xbband band_src 0 0 vdd vdd band sky130_fd_sc_hd__buf_2
xblow low_src 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* VC slews from VDD to 0.5 V at 16 mV/ns, as a fast acquisition moves it in the 2T band
Vvc vcsrc 0 pwl(0 {vdd} 10n {vdd} {10n + (vdd - 0.5)/16e6} 0.5 200n 0.5)
Rvc vcsrc vc 10
xcp up upb dn dnb band low low vc ibias_cp vdd 0 cp

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 125n
let lag = abs(v(xcp.rep) - v(vc))
let vtop = v(vdd)[0] - 0.4
let tin = 10e-9 + 0.4/16e6 + 5e-9
let tend = 10e-9 + (v(vdd)[0] - 0.5)/16e6
meas tran lag_ramp max lag from=$&tin to=$&tend
let tafter = tend + 2e-9
meas tran lag_after max lag from=$&tafter to=120e-9
let trim_lag_mv = 1e3*lag_ramp
let trim_ring_mv = 1e3*lag_after
print trim_lag_mv trim_ring_mv
wrdata pump_slew.txt v(vc) i(vvc) v(xcp.rep) v(xcp.vbn) v(xcp.dump)
.endc
.end
