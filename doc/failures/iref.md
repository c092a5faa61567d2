# Bias reference: failures met during design

## Current low and supply sensitivity high in the first cut

With L = 2 um devices and a 5 um xhigh_po resistor the reference gave 7.2 uA with 3.5% change for vdd
from 1.71 to 1.89 V (iref bench, tt). At L = 4 um for the core, the pmos mirror and the outputs the change
is 2.1%, and a 4 um xhigh_po resistor brought the current to 10.1 uA at tt.

## Start-up pull-up without a model bin

A 40 um long pfet_01v8 for the start-up pull-up has no model bin, so ngspice stopped on the first run
(iref bench, tt). It is 20 um long now and still draws well under 1 uA once the core runs.

## Current spread over temperature

A constant-gm reference keeps gm, not current, constant, and the xhigh_po resistor's negative tempco made
the spread worse: 6.2 uA at ss and -40 C, 18.9 uA at ff, 1.71 V and 125 C (iref bench with --at). With
res_high_po (positive tempco, W = 1 um, L = 25 um) the spread is 6.7 to 16.4 uA, and the signoff corners
give 10.1, 10.6 and 10.2 uA (tt, ss, ff). The rest of the spread comes from mobility and is inherent to the
topology, so every consumer must tolerate it.
