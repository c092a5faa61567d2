* dcell: differential current-starved delay cell with regenerative keepers, non-inverting

.subckt dcell inp inn outp outn vbp vbn aux vdd vss

* band switch drive
XMX1 auxb aux vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, drives static switch gates only
XMX2 auxb aux vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, as XMX1

* stage 1 starving pair, shared by both branches
XMS1P rail1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; lvt minimum L for the T band's short end at ss, twice the code 2 diode
XMS1N rail1n vbn vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; L 0.25 for the T band's short end at ss, twice the vbn diode

* stage 1 auxiliary leg
XMA1P rail1p vbp aux1p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; equal to main
XMW1P aux1p auxb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; switch as wide as the leg
XMA1N rail1n vbn aux1n vss sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; equal to main
XMW1N aux1n aux vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; switch as wide as the leg

* stage 1 inverters
XMI1A midn inp rail1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; 2x minimum, its gate is part of the tap load
XMI1B midn inp rail1p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  ; 3x n, the mid node's rising edge limits the swing
XMI1C midp inn rail1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; as XMI1A
XMI1D midp inn rail1p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  ; as XMI1B

* stage 1 keepers and their starving pair
* The keeper pair carries 0.8 of the main leg. At 1x or more a keeper holds its node against the
* inverter for as long as the input stays, and the line stops at low current whatever the period.
* The keepers stay on in the T band, where the nodes lose their swing at low current without them.
XMK1P keep1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98  ; 0.8x the main leg
XMK1N keep1n vbn vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78  ; 0.8x the main leg
XMK1A midn midp keep1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  ; short, its gate and drain load the mid nodes
XMK1B midn midp keep1p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  ; as XMK1A
XMK1C midp midn keep1n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  ; as XMK1A
XMK1D midp midn keep1p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  ; as XMK1A

* stage 2 starving pair, shared by both branches
XMS2P rail2p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 5x stage 1, balances the tap load against the mid node
XMS2N rail2n vbn vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 5x stage 1

* stage 2 auxiliary leg
XMA2P rail2p vbp aux2p vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; equal to main
XMW2P aux2p auxb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; switch as wide as the leg
XMA2N rail2n vbn aux2n vss sky130_fd_pr__nfet_01v8 L=0.25 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; equal to main
XMW2N aux2n aux vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; switch as wide as the leg

* stage 2 inverters
XMI2A outp midn rail2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  ; small, its gate is most of the mid node
XMI2B outp midn rail2p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; 2x n
XMI2C outn midp rail2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84  ; as XMI2A
XMI2D outn midp rail2p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; as XMI2B

* stage 2 keepers and their starving pair
XMK2P keep2p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 0.8x the main leg
XMK2N keep2n vbn vss vss sky130_fd_pr__nfet_01v8 L=0.25 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 0.8x the main leg
XMK2A outp outn keep2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; minimum, weaker than the inverters when fully on
XMK2B outp outn keep2p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XMK2A
XMK2C outn outp keep2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XMK2A
XMK2D outn outp keep2p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; as XMK2A

* wire load
Cwmidn midn vss 1f
Cwmidp midp vss 1f
Cwoutp outp vss 1.5f
Cwoutn outn vss 1.5f

.ends dcell
