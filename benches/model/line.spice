model line: vcdl cell delay against VC in one band, and the delay after a VC step
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/circuits/vcdl.spice

.param vcv=0.9 vcw=0.9 bandv=@BAND@ fin=@FIN@ tstep=@TSTEP@ code=@CODE@
Vdd vdd 0 {vdd}
Vvc vc 0 pwl(0 {vcv} {tstep} {vcv} {tstep+0.2n} {vcw})

* clock, enable and band through kit buffers
Vclk clksrc 0 pulse(0 {vdd} 0.3n 50p 50p {0.5/fin-50p} {1/fin})
Xclkbuf clksrc 0 0 vdd vdd clk_in sky130_fd_sc_hd__clkbuf_4
Ven ensrc 0 pwl(0 0 0.5n 0 0.55n {vdd})
Xenbuf ensrc 0 0 vdd vdd clk_en sky130_fd_sc_hd__buf_2
Vband bandsrc 0 {bandv}
Xbandbuf bandsrc 0 0 vdd vdd band sky130_fd_sc_hd__buf_2

* line with the reference, the clock input and the top-level tap loads
Xiref ibias_cp ibias vdd 0 iref
Rcp ibias_cp vdd 20k
Xclkin clk_in clk_en inp inn vdd 0 clkin
* range code, thermometer coded
Vrng0 rng0 0 {code > 0 ? vdd : 0}
Vrng1 rng1 0 {code > 1 ? vdd : 0}
Vrng2 rng2 0 {code > 2 ? vdd : 0}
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

.options method=trap reltol=2e-3 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each point from its own operating point; the script fits the last of the settling
set point = 0
foreach vcx @VCLIST@
  alterparam vcv = $vcx
  alterparam vcw = $vcx
  reset
  tran 10p @TPOINT@ 0 @TMAX@
  wrdata line_band@INDEX@_{$point}.txt c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n
  destroy all
  let tmp = $point + 1
  set point = "$&tmp"
end

* VC step from @VCFROM@ V to @VCTO@ V
if @LAGSTEP@ = 1
  alterparam vcv = @VCFROM@
  alterparam vcw = @VCTO@
  reset
  tran 10p @TLAG@ 0 @TMAX@
  wrdata line_step.txt c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n
end
rusage time
.endc
.end
