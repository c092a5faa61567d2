swing bench: node swing near the 2T lock delay at 800 and 546 MHz, and stage rise/fall match
.include ../circuits/dcell.spice
.include ../circuits/biasgen.spice
.include ../circuits/pmux.spice
.include ../circuits/d2s.spice
.include ../circuits/clkin.spice
.include ../circuits/vcdl.spice

.param vcv=0.9 fin=400e6 code=2
Vdd vdd 0 {vdd}

* VC stands for the loop capacitor, ibias for the reference
Vvc vc 0 {vcv}
Iref ibias 0 10u

* clock, enable and band, 2T band throughout
Vclk clksrc 0 pulse(0 {vdd} 0.3n 40p 40p {0.5/fin-40p} {1/fin})
Rclk clksrc clk_in 50
Ven ensrc 0 pwl(0 0 0.5n 0 0.55n {vdd})
Xenbuf ensrc 0 0 vdd vdd clk_en sky130_fd_sc_hd__buf_2
Xbandbuf vdd 0 0 vdd vdd band sky130_fd_sc_hd__buf_2

* input and line
Xclkin clk_in clk_en inp inn vdd 0 clkin
* range code, thermometer coded
Vrng0 rng0 0 {code > 0 ? vdd : 0}
Vrng1 rng1 0 {code > 1 ? vdd : 0}
Vrng2 rng2 0 {code > 2 ? vdd : 0}
Xline inp inn vc ibias band rng0 rng1 rng2 c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n tap0 tap5 harm vdd 0 vcdl

* band divider inputs on the two real taps
Xtl0 tap0 0 0 vdd vdd tapl0 sky130_fd_sc_hd__inv_1
Xtl5 tap5 0 0 vdd vdd tapl5 sky130_fd_sc_hd__inv_1

* phase muxes as in the top level, each output on a d2s input
Xbandb band 0 0 vdd vdd bandb sky130_fd_sc_hd__inv_2
Xmux0 c0p c0n c0p c0n band bandb y0p y0n vdd 0 pmux
Xmux1 c3n c3p c4n c4p band bandb y1p y1n vdd 0 pmux
Xmux2 c1p c1n c3p c3n band bandb y2p y2n vdd 0 pmux
Xmux3 c4n c4p c2n c2p band bandb y3p y3n vdd 0 pmux
Xmux4 c2p c2n c1p c1n band bandb y4p y4n vdd 0 pmux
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

.options method=trap
.control
set num_threads=1

op
let vt = v(vdd)
set vtop = "$&vt"
let vh = vt - 0.4
set vhigh = "$&vh"
destroy all

* stage rise and fall over the 2T band at 400 MHz, at every code
* Each stage of cell 3 is timed from its own input at half VDD, so a slow edge in one stage
* cannot hide behind a fast one in the other. Results cross runs as variables, because every
* run starts a new plot.
alterparam fin = 400e6
set rfworst = 0
foreach code 0 1 2 3
  alterparam code = $code
  set rfcode = 0
  set k = 1
  foreach vcx 0.3 0.8 $vhigh
    alterparam vcv = $vcx
    reset
    tran 10p 22n 0 20p
    let half = v(vdd)[0] / 2
    let tfrom = 14n
    let x0 = v(c0p) - v(c0n)
    let x1 = v(c1p) - v(c1n)
    let x2 = v(c2p) - v(c2n)
    let x3 = v(c3p) - v(c3n)
    let x4 = v(c4p) - v(c4n)
    let x5 = v(c5p) - v(c5n)
    let dsum = 0
    let edges = 0
    foreach edge rise fall
      let e0 = -1
      let e1 = -1
      let e2 = -1
      let e3 = -1
      let e4 = -1
      let e5 = -1
      meas tran e0 when x0=0 $edge=1 from=$&tfrom
      meas tran e1 when x1=0 $edge=1 from=$&e0
      meas tran e2 when x2=0 $edge=1 from=$&e1
      meas tran e3 when x3=0 $edge=1 from=$&e2
      meas tran e4 when x4=0 $edge=1 from=$&e3
      meas tran e5 when x5=0 $edge=1 from=$&e4
      if e0 > 0 & e1 > e0 & e2 > e1 & e3 > e2 & e4 > e3 & e5 > e4
        let dsum = dsum + (e5 - e0) / 5
        let edges = edges + 1
      end
    end
    let dps = 0
    if edges < 2
      echo swing: no edge through the line at VC $vcx V, 400 MHz
      set rfcode = 1000
    else
      let dps = dsum / 2 * 1e12
    end
    set d{$code}{$k} = "$&dps"
    set v{$k} = $vcx
    echo cell at code $code, VC $vcx V, 400 MHz: $&dps ps

    foreach stage 1 2 3 4
      if $stage = 1
        let sin = v(c2p)
        let sout = v(xline.xc3.midn)
      end
      if $stage = 2
        let sin = v(c2n)
        let sout = v(xline.xc3.midp)
      end
      if $stage = 3
        let sin = v(xline.xc3.midn)
        let sout = v(c3p)
      end
      if $stage = 4
        let sin = v(xline.xc3.midp)
        let sout = v(c3n)
      end
      let ti = -1
      let tf = -1
      let tj = -1
      let tr = -1
      meas tran ti when sin=$&half rise=1 from=$&tfrom
      meas tran tf when sout=$&half fall=1 from=$&ti
      meas tran tj when sin=$&half fall=1 from=$&tfrom
      meas tran tr when sout=$&half rise=1 from=$&tj
      if ti > 0 & tf > ti & tj > 0 & tr > tj
        let dfp = (tf - ti) * 1e12
        let drp = (tr - tj) * 1e12
        let mis = abs(drp - dfp) / (drp + dfp) * 200
        echo stage $stage at code $code, VC $vcx V: rise $&drp ps, fall $&dfp ps
        if mis > $rfcode
          set rfcode = "$&mis"
        end
      else
        echo swing: stage $stage has no edge at VC $vcx V
        set rfcode = 1000
      end
    end
    destroy all
    let tmp = $k + 1
    set k = "$&tmp"
  end
  echo rise_fall_pct_code{$code} = $rfcode
  let tmp = $rfcode
  if tmp > $rfworst
    set rfworst = $rfcode
  end
end
echo rise_fall_pct = $rfworst

* VC search for the target delay at each frequency, then the worst swing there
* The search starts from the 400 MHz curve and steps with its slope. A run that does not
* switch counts as too long, so VC moves up until the line switches again.
* Each point runs at the code the control block picks there, and the search follows that
* code's 400 MHz curve.
foreach point 800 546
  if $point = 800
    set f = 800e6
    set target = 550
    set code = 3
    set d1 = $d31
    set d2 = $d32
    set d3 = $d33
  else
    set f = 546e6
    set target = 806
    set code = 0
    set d1 = $d01
    set d2 = $d02
    set d3 = $d03
  end
  alterparam fin = $f
  alterparam code = $code
  let tmp = $v1
  if $target >= $d1
    let tmp = $v1
  else
    if $target >= $d2
      let tmp = $v1 + ($d1 - $target) / ($d1 - $d2) * ($v2 - $v1)
    else
      let tmp = $v2 + ($d2 - $target) / ($d2 - $d3) * ($v3 - $v2)
    end
  end
  set vcnow = "$&tmp"
  let tmp = 20n + 1 / $f
  set tend = "$&tmp"
  let tmp = $tend - 3 / $f
  set twin = "$&tmp"
  set pass = 0
  set dnow = 0
  set vrun = 0
  set more = 1
  while $more = 1
    let tmp = $vcnow
    if tmp < 0.3
      let tmp = 0.3
    end
    if tmp > $vtop
      let tmp = $vtop
    end
    set vrun = "$&tmp"
    alterparam vcv = $vrun
    reset
    tran 10p $tend 0 20p
    let x0 = v(c0p) - v(c0n)
    let x1 = v(c1p) - v(c1n)
    let x2 = v(c2p) - v(c2n)
    let x3 = v(c3p) - v(c3n)
    let x4 = v(c4p) - v(c4n)
    let x5 = v(c5p) - v(c5n)
    let e0 = -1
    let e1 = -1
    let e2 = -1
    let e3 = -1
    let e4 = -1
    let e5 = -1
    meas tran e0 when x0=0 rise=1 from=14n
    meas tran e1 when x1=0 rise=1 from=$&e0
    meas tran e2 when x2=0 rise=1 from=$&e1
    meas tran e3 when x3=0 rise=1 from=$&e2
    meas tran e4 when x4=0 rise=1 from=$&e3
    meas tran e5 when x5=0 rise=1 from=$&e4
    let tmp = $pass + 1
    set pass = "$&tmp"
    if $pass >= 5
      set more = 0
    end

    * A stuck line still gives noise crossings of c5, so its differential swing must be real too.
    let x5hi = 0
    let x5lo = 0
    meas tran x5hi max x5 from=$twin
    meas tran x5lo min x5 from=$twin
    let x5pp = (x5hi - x5lo) / $vtop
    if x5pp < 1
      let e5 = -1
    end
    if e0 > 0 & e1 > e0 & e2 > e1 & e3 > e2 & e4 > e3 & e5 > e4
      let dcell = (e5 - e0) / 5 * 1e12
      set dnow = "$&dcell"
      echo search $point MHz: VC $vrun V, cell $dnow ps
      let near = abs(dcell - $target)
      if near < 4
        set more = 0
      end
      if $vrun <= 0.3
        if dcell < $target
          set more = 0
        end
      end
      if $vrun >= $vtop
        if dcell > $target
          set more = 0
        end
      end
      if $more = 1
        if $vrun < $v2
          let slope = ($d2 - $d1) / ($v2 - $v1)
        else
          let slope = ($d3 - $d2) / ($v3 - $v2)
        end
        let tmp = $vrun + ($target - dcell) / slope
        set vcnow = "$&tmp"
      end
    else
      set dnow = 0
      echo search $point MHz: VC $vrun V, line does not switch
      let tmp = $vrun + 0.1
      set vcnow = "$&tmp"
    end

    * worst node swing of cells 1 to 5, kept from the last run
    if $more = 0
      let worst = 100
      foreach node xline.xc1.midn xline.xc1.midp c1p c1n xline.xc2.midn xline.xc2.midp c2p c2n xline.xc3.midn xline.xc3.midp c3p c3n xline.xc4.midn xline.xc4.midp c4p c4n xline.xc5.midn xline.xc5.midp c5p c5n
        let hi = -1
        let lo = -1
        meas tran hi max v($node) from=$twin
        meas tran lo min v($node) from=$twin
        let pct = (hi - lo) / $vtop * 100
        if pct < worst
          let worst = pct
        end
      end
      echo swing_{$point}_pct = $&worst
      echo swing_{$point}_cell_ps = $dnow
      echo swing_{$point}_vc = $vrun
      echo swing_{$point}_code = $code
    end
    destroy all
  end
end
.endc
.end
