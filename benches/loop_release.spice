loop_release: 2T band at 800 MHz from VC preset, run released inside the old wrong-pairing window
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
.include loop_sources.spice

* release point
* run reaches the dividers in the middle of the last 2T - D before a tap0 edge, where a common
* release of both dividers paired the wrong edges (858 ps wide at ss and 1241 ps at tt, from D at
* VDD of 1642 and 1259 ps). release is the fraction of an input period after the tenth input
* cycle from clk_en.
.param release={vdd < 1.75 ? 0.81 : 0.5}

* reference stopped in lock
* locked rises 20 ns before the lock run ends, and the input stops at its end, so the last
* feedback edges find no partner and only the fast freeze keeps VC where it was.
.param tlockrun=580n
.param tlocked={tlockrun-20n} clkpulses={floor((tlockrun-0.5n)*fin)}
.csparam tclock={tlockrun}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 620n 0 25p
let ref = v(xdll.ref)
let fed = v(xdll.fed)
let up = v(xdll.up)
let dn = v(xdll.dn)
let vc = v(xdll.vc)
wrdata loop_release.txt ref fed up dn v(up_wide) v(dn_wide) vc v(vdd) i(vsup) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(clk_in) v(harm)
wrdata loop_release_start.txt v(xdll.tap0) v(xdll.tap5) ref fed v(xdll.first) v(xdll.fedseen) v(xdll.refseen) v(xdll.tapread) v(run) v(clk_en)

* VC while the reference is stopped
* The drift is taken from the last input edge over the 40 ns that follow.
let tend = tclock + 40n
meas tran vc_stop find v(xdll.vc) at=$&tclock
meas tran vc_min min v(xdll.vc) from=$&tclock to=$&tend
meas tran vc_max max v(xdll.vc) from=$&tclock to=$&tend
let drift_up = vc_max - vc_stop
let drift_down = vc_stop - vc_min
let vc_hold_mv = 1e3*drift_up
if drift_down gt drift_up
  let vc_hold_mv = 1e3*drift_down
end
print vc_stop vc_hold_mv
rusage time
.endc
.end
