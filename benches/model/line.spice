model line: vcdl cell delay against VC in one band, each point run from its own operating point
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/circuits/vcdl.spice

.param fin=@FIN@
Vdd vdd 0 {vdd}
Vvc vc 0 dc @VCSTART@

* clock, enable and band through kit buffers
Vclk clksrc 0 pulse(0 {vdd} 0.3n 50p 50p {0.5/fin-50p} {1/fin})
Xclkbuf clksrc 0 0 vdd vdd clk_in sky130_fd_sc_hd__clkbuf_4
Ven ensrc 0 pwl(0 0 0.5n 0 0.55n {vdd})
Xenbuf ensrc 0 0 vdd vdd clk_en sky130_fd_sc_hd__buf_2
Vband bandsrc 0 dc @BAND@
Xbandbuf bandsrc 0 0 vdd vdd band sky130_fd_sc_hd__buf_2

* line with the reference, the clock input and the top-level tap loads
Xiref ibias_cp ibias vdd 0 iref
Rcp ibias_cp vdd 20k
Xclkin clk_in clk_en inp inn vdd 0 clkin
* range code, thermometer coded
Vrng0 rng0 0 dc @RNG0@
Vrng1 rng1 0 dc @RNG1@
Vrng2 rng2 0 dc @RNG2@
Xline inp inn vc ibias band rng0 rng1 rng2 c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n tap0 tap5 harm vdd 0 vcdl
Xtl0 tap0 0 0 vdd vdd tapl0 sky130_fd_sc_hd__inv_1
Xtl5 tap5 0 0 vdd vdd tapl5 sky130_fd_sc_hd__inv_1
Xbandb band 0 0 vdd vdd bandb sky130_fd_sc_hd__inv_2
Xmux0 c0p c0n c0p c0n band bandb y0p y0n vdd 0 pmux
Xmux1 c3n c3p c4n c4p band bandb y1p y1n vdd 0 pmux
Xmux2 c1p c1n c3p c3n band bandb y2p y2n vdd 0 pmux
Xmux3 c4n c4p c2n c2p band bandb y3p y3n vdd 0 pmux
Xmux4 c2p c2n c1p c1n band bandb y4p y4n vdd 0 pmux
Cy0p y0p 0 2f
Cy0n y0n 0 2f
Cy1p y1p 0 2f
Cy1n y1n 0 2f
Cy2p y2p 0 2f
Cy2n y2n 0 2f
Cy3p y3p 0 2f
Cy3n y3n 0 2f
Cy4p y4p 0 2f
Cy4n y4n 0 2f

.save c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n
.options method=trap reltol=2e-3 klu

* The script drives this deck through ngspice's pipe mode: it sets VC, runs each point, and for
* the lag and the stop point steps VC during a paused run.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.endc
.end
