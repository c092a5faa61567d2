model loop: the whole dll on transistors, started with VC off its lock value
.include @HEADER@
.include @NETLIST@
.include @KITCELLS@
.include @ROOT@/circuits/dll.spice

.param fin=@FIN@ bandlevel=@BANDLEVEL@ code=@CODE@

* supplies: the IP alone on vsup, bench drivers apart
Vsup vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* input clock through a kit clock buffer
Vclk clk_src 0 pulse(0 {vdd} 0.5n 40p 40p {0.5/fin-40p} {1/fin})
xclkdrv clk_src 0 0 vdrv vdrv clk_in sky130_fd_sc_hd__clkbuf_4

* controls: preset held low, run at 10 ns, clk_en at 11 ns
* VC starts from .ic, and the clock runs with clk_en low first so the retiming flip-flops have
* flushed and the line is empty before the dividers leave reset.
Vpreset preset_src 0 0
Vrun run_src 0 pwl(0 0 10n 0 10.1n {vdd})
Ven en_src 0 pwl(0 0 11n 0 11.1n {vdd})
Vband band_src 0 {bandlevel*vdd}
Vfreeze freeze_src 0 0
xpresetdrv preset_src 0 0 vdrv vdrv preset sky130_fd_sc_hd__buf_2
xrundrv run_src 0 0 vdrv vdrv run sky130_fd_sc_hd__buf_2
xendrv en_src 0 0 vdrv vdrv clk_en sky130_fd_sc_hd__buf_2
xbanddrv band_src 0 0 vdrv vdrv band sky130_fd_sc_hd__buf_2
xfreezedrv freeze_src 0 0 vdrv vdrv freeze sky130_fd_sc_hd__buf_2
Vrng0 rng0_src 0 {code > 0 ? vdd : 0}
Vrng1 rng1_src 0 {code > 1 ? vdd : 0}
Vrng2 rng2_src 0 {code > 2 ? vdd : 0}
xrng0drv rng0_src 0 0 vdrv vdrv rng0 sky130_fd_sc_hd__buf_2
xrng1drv rng1_src 0 0 vdrv vdrv rng1 sky130_fd_sc_hd__buf_2
xrng2drv rng2_src 0 0 vdrv vdrv rng2 sky130_fd_sc_hd__buf_2

xdll clk_in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 presc_clk up_wide dn_wide slip harm clk_en preset run band rng0 rng1 rng2 freeze vdd 0 dll

* outputs: 20 fF each, control block inputs one flip-flop each
Cph0 ph0 0 20f
Cph1 ph1 0 20f
Cph2 ph2 0 20f
Cph3 ph3 0 20f
Cph4 ph4 0 20f
Cph5 ph5 0 20f
Cph6 ph6 0 20f
Cph7 ph7 0 20f
Cph8 ph8 0 20f
Cph9 ph9 0 20f
Cpresc presc_clk 0 2f
Cupw up_wide 0 2f
Cdnw dn_wide 0 2f
Cslip slip 0 2f

.ic v(xdll.vc)=@VCSTART@
.options method=trap reltol=2e-3 klu
.save v(xdll.ref) v(xdll.fed) v(xdll.up) v(xdll.dn) v(xdll.vc) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p @TSTOP@ 0 @TMAX@
let ref = v(xdll.ref)
let fed = v(xdll.fed)
let up = v(xdll.up)
let dn = v(xdll.dn)
let vc = v(xdll.vc)
wrdata loop.txt ref fed up dn vc v(vdd)
rusage time
.endc
.end
