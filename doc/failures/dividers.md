# Dividers: failures met on the way

## Detector loads made the bdiv bench too slow

The first bdiv bench loaded each of its four dividers with a full pfd instance held idle, and one
run at tt took 4.5 minutes. We now load each output with 13 fF, which is the detector's ref input
(two TSPC clock inputs and one kit flop clock pin, about 11 fF) plus wire. The run takes about
30 s.

## bypass_ok read 0 at tt on a working divider

The edge count ran to the end of the transient, which stopped while the 800 MHz bypass output was
high, so the output showed 18 rising and 17 falling full-swing edges. The check now accepts one
edge of difference between rises and falls at the end of the window, and still requires the exact
rise count.

## Bypass path slower than the divide path

With a dummy copy of the stage 1 input on zb, clk to y was 129 ps in bypass and 114 ps in divide
mode (bdiv bench, tt). The dummy overcorrected, because zb already carries two pull-up drains. We
removed it, and the paths are now 120 ps and 115 ps at tt.

## Edge counting in ngspice

ngspice has no sum() over a vector. We count edges with mean() times the vector length.

## Reset released inside a clock-high phase

The band dividers used to start when run released their TSPC reset. A stage released while its
clock is high moves its output at the release, off any clock edge, and at ss the release could fall
close enough to the falling clock edge to give a runt. The divider now has a kit clock gate in
front (dlclkp), and run enables the gate, so the first clock the divider sees is a whole pulse.
Reset only holds the divider while the clock is stopped. The bdiv_start bench enables 25 dividers
50 ps apart over one 800 MHz period at ss, and every first output edge must come the divider's own
clock-to-output delay after a clock edge, with no runt before it. On the schematic at ss every
divider started on a clock edge, the first edge at most 36.5 ps off the later ones and no output
above 2 mV before it (build/startup/bdiv_start_ss, 70 s CPU).
