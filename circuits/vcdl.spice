* vcdl: bias generator, two front dummies, cells 1 to 5, end dummy and equal tap loads

.subckt vcdl inp inn vc ibias band rng0 rng1 rng2 c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n tap0 tap5 harm vdd vss

* bias and band
xbias vc ibias band rng0 rng1 rng2 vbn vbp vdd vss biasgen
xaux band vss vss vdd vdd aux sky130_fd_sc_hd__inv_1

* cells
* Two front dummies: with only one, cell 1 saw the sharp clkin edges one cell away and ran 14 ps short.
xcf inp inn fp fn vbp vbn aux vdd vss dcell
xc0 fp fn c0p c0n vbp vbn aux vdd vss dcell
xc1 c0p c0n c1p c1n vbp vbn aux vdd vss dcell
xc2 c1p c1n c2p c2n vbp vbn aux vdd vss dcell
xc3 c2p c2n c3p c3n vbp vbn aux vdd vss dcell
xc4 c3p c3n c4p c4n vbp vbn aux vdd vss dcell
xc5 c4p c4n c5p c5n vbp vbn aux vdd vss dcell
xc6 c5p c5n endp endn vbp vbn aux vdd vss dcell

* tap buffers, real on c0 and c5
xt0 c0p c0n tap0 vdd vss d2s
xt1 c1p c1n dtap1 vdd vss d2s
xt2 c2p c2n dtap2 vdd vss d2s
xt3 c3p c3n dtap3 vdd vss d2s
xt4 c4p c4n dtap4 vdd vss d2s
xt5 c5p c5n tap5 vdd vss d2s

* harmonic check and equal tap loads
* c2 sampled at c0's rising edge: high in a true 2T lock (c2 lags c0 by 0.8 T), low in a true
* T lock (0.4 T). The other dummy taps drive the same flop input with the clock held, and tap5
* carries a flop clock pin like tap0's, so every tap buffer sees the same load.
xharm tap0 dtap2 vss vss vdd vdd harm sky130_fd_sc_hd__dfxtp_1
xl1 vss dtap1 vss vss vdd vdd dload1 sky130_fd_sc_hd__dfxtp_1
xl3 vss dtap3 vss vss vdd vdd dload3 sky130_fd_sc_hd__dfxtp_1
xl4 vss dtap4 vss vss vdd vdd dload4 sky130_fd_sc_hd__dfxtp_1
xl5 tap5 vss vss vss vdd vdd dload5 sky130_fd_sc_hd__dfxtp_1

* dummy mux inputs on c5
* The top level hangs two mux inputs on each of c0 to c4, so c5 gets the same here.
xdm c5p c5n c5p c5n vss vdd dmuxp dmuxn vdd vss pmux

* wire load
Cwc0p c0p vss 2f
Cwc0n c0n vss 2f
Cwc1p c1p vss 2f
Cwc1n c1n vss 2f
Cwc2p c2p vss 2f
Cwc2n c2n vss 2f
Cwc3p c3p vss 2f
Cwc3n c3n vss 2f
Cwc4p c4p vss 2f
Cwc4n c4n vss 2f
Cwc5p c5p vss 2f
Cwc5n c5n vss 2f
Cwfp fp vss 2f
Cwfn fn vss 2f
Cwendp endp vss 1f
Cwendn endn vss 1f
Cwvbp vbp vss 3f
Cwvbn vbn vss 3f
Cwharm harm vss 1f

.ends vcdl
