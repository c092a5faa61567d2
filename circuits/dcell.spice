* dcell: differential current-starved delay cell, non-inverting (outp follows inp)

.subckt dcell inp inn outp outn vbp vbn aux vdd vss

* band switch drive
XMX1 auxb aux vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX2 auxb aux vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1 starving pair, shared by both branches
XMS1P rail1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.7 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; lvt for headroom, L 2x its minimum, 2x the bias diode
XMS1N rail1n vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; L 3x minimum for matching, 2x the bias diode

* stage 1 auxiliary leg
XMA1P rail1p vbp aux1p vdd sky130_fd_pr__pfet_01v8_lvt L=0.7 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; equal to main, T band near 0.7x the 2T delay
XMW1P aux1p auxb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; wide switch, small drop at the aux current
XMA1N rail1n vbn aux1n vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; equal to main
XMW1N aux1n aux vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; wide switch, small drop at the aux current

* stage 1 inverters
XMI1A midn inp rail1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; near minimum, keeps the mid node near 4 fF
XMI1B midn inp rail1p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2x n for a centred threshold
XMI1C midp inn rail1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1D midp inn rail1p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* stage 2 starving pair, shared by both branches
XMS2P rail2p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.7 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 5x stage 1, balances the 20 fF tap against the mid node
XMS2N rail2n vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; 5x stage 1

* stage 2 auxiliary leg
XMA2P rail2p vbp aux2p vdd sky130_fd_pr__pfet_01v8_lvt L=0.7 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; equal to main, as in stage 1
XMW2P aux2p auxb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; scaled with the stage 2 current
XMA2N rail2n vbn aux2n vss sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; equal to main
XMW2N aux2n aux vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; scaled with the stage 2 current

* stage 2 inverters
XMI2A outp midn rail2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2x minimum, cuts the current-independent delay by about 100 ps
XMI2B outp midn rail2p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; 2x n
XMI2C outn midp rail2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2D outn midp rail2p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* stage 1 keepers
XMK5 midn midp rail1n vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds midn and midp apart in partial swing, L 0.6 was 30% slower
XMK6 midn midp rail1p vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as the n keeper
XMK7 midp midn rail1n vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK8 midp midn rail1p vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keepers on the stage 2 rails
* The keepers draw from the starved rails, so the fight they put up scales with the bias current.
XMK1 outp outn rail2n vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak against the 0.84/1.68 drivers on the same rail
XMK2 outp outn rail2p vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as the n keeper
XMK3 outn outp rail2n vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK4 outn outp rail2p vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load
Cwmidn midn vss 1f
Cwmidp midp vss 1f
Cwoutp outp vss 1.5f
Cwoutn outn vss 1.5f

.ends dcell
