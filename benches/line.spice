line bench: vcdl delay against VC in both bands, fed through clkin, top-level muxes and outputs
.include ../circuits/dcell.spice
.include ../circuits/biasgen.spice
.include ../circuits/pmux.spice
.include ../circuits/d2s.spice
.include ../circuits/clkin.spice
.include ../circuits/vcdl.spice

.param vcv=0.9 bandv=0 fin=480e6 code=2
Vdd vdd 0 {vdd}

* VC stands for the loop capacitor, ibias for the reference
Vvc vc 0 {vcv}
Iref ibias 0 10u

* clock, enable and band
Vclk clksrc 0 pulse(0 {vdd} 0.3n 40p 40p {0.5/fin-40p} {1/fin})
Rclk clksrc clk_in 50
Ven ensrc 0 pwl(0 0 0.5n 0 0.55n {vdd})
Xenbuf ensrc 0 0 vdd vdd clk_en sky130_fd_sc_hd__buf_2
Vband bandsrc 0 {bandv}
Xbandbuf bandsrc 0 0 vdd vdd band sky130_fd_sc_hd__buf_2

* input and line, the line on its own supply for its power
Xclkin clk_in clk_en inp inn vdd 0 clkin
Vddline vddline 0 {vdd}
* range code, thermometer coded
Vrng0 rng0 0 {code > 0 ? vdd : 0}
Vrng1 rng1 0 {code > 1 ? vdd : 0}
Vrng2 rng2 0 {code > 2 ? vdd : 0}
Xline inp inn vc ibias band rng0 rng1 rng2 c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n tap0 tap5 harm vddline 0 vcdl

* band divider inputs on the two real taps
Xtl0 tap0 0 0 vdd vdd tapl0 sky130_fd_sc_hd__inv_1
Xtl5 tap5 0 0 vdd vdd tapl5 sky130_fd_sc_hd__inv_1

* phase order, as in the top level
Xbandb band 0 0 vdd vdd bandb sky130_fd_sc_hd__inv_2
Xmux0 c0p c0n c0p c0n band bandb y0p y0n vdd 0 pmux
Xmux1 c3n c3p c4n c4p band bandb y1p y1n vdd 0 pmux
Xmux2 c1p c1n c3p c3n band bandb y2p y2n vdd 0 pmux
Xmux3 c4n c4p c2n c2p band bandb y3p y3n vdd 0 pmux
Xmux4 c2p c2n c1p c1n band bandb y4p y4n vdd 0 pmux

* outputs and their 20 fF loads
Xout0 y0p y0n ph0 vdd 0 d2s
Xout1 y1p y1n ph1 vdd 0 d2s
Xout2 y2p y2n ph2 vdd 0 d2s
Xout3 y3p y3n ph3 vdd 0 d2s
Xout4 y4p y4n ph4 vdd 0 d2s
Xout5 y0n y0p ph5 vdd 0 d2s
Xout6 y1n y1p ph6 vdd 0 d2s
Xout7 y2n y2p ph7 vdd 0 d2s
Xout8 y3n y3p ph8 vdd 0 d2s
Xout9 y4n y4p ph9 vdd 0 d2s
Cl0 ph0 0 20f
Cl1 ph1 0 20f
Cl2 ph2 0 20f
Cl3 ph3 0 20f
Cl4 ph4 0 20f
Cl5 ph5 0 20f
Cl6 ph6 0 20f
Cl7 ph7 0 20f
Cl8 ph8 0 20f
Cl9 ph9 0 20f

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* supply of this corner
op
let vt = v(vdd)
set vtop = "$&vt"
destroy all

* both bands at 400 MHz
* The 2T band is also swept at 400 MHz, below the lowest lock frequency of any of its VC points.
* At a fixed clock inside the band the long end would lose swing and flatten towards T/4 a stage,
* which the locked loop never sees. Every cell delay under about 1 ns has full swing here.
alterparam fin = 400e6
let fgrid = 400e6
set fgrid = "$&fgrid"
echo band code point vc fin > line_grid.txt
foreach band 0 1
  if $band = 0
    alterparam bandv = 0
    set stem = line_t_
    set tag = t
  else
    alterparam bandv = 1.8
    set stem = line_t2_
    set tag = t2
  end

  * codes 0, 1 and 3 on a coarser grid, which keeps the bench near twice the CPU of code 2 alone
  foreach code 2 0 1 3
    alterparam code = $code
    if $code = 2
      set vcstep = 0.1
    else
      set vcstep = 0.3
    end
    set vcx = 0.3
    set point = 0
    set last = 0
    while $last = 0
      let tmp = $vcx
      if tmp > $vtop - 0.05
        set vcx = $vtop
        set last = 1
      end
      alterparam vcv = $vcx
      reset
      tran 10p 27n 12n 20p
      set fname = $stem{$code}_{$point}.txt
      wrdata $fname vc vdd c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
      echo $tag $code $point $vcx $fgrid >> line_grid.txt
      destroy all
      let tmp = $vcx + $vcstep
      set vcx = "$&tmp"
      let tmp = $point + 1
      set point = "$&tmp"
    end
  end
end

* line power at 800 MHz in the 2T band, around the 500 ps lock point, at code 3 as the loop runs there
alterparam fin = 800e6
alterparam bandv = 1.8
alterparam code = 3
foreach vcx 1.0 1.2 1.4
  alterparam vcv = $vcx
  reset
  tran 10p 16n 0 20p
  let iline = 1
  meas tran iline avg i(vddline) from=10n to=15n
  if iline < 0
    let pline = -iline * $vtop * 1e3
    if $vcx = 1.0
      set label = vc1p0
    end
    if $vcx = 1.2
      set label = vc1p2
    end
    if $vcx = 1.4
      set label = vc1p4
    end
    echo line_power_mw_{$label} = $&pline
    wrdata line_p800_{$label}.txt vc vdd c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n
  else
    echo line: no supply current at 800 MHz
  end
  destroy all
end
.endc
.end
