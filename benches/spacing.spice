spacing bench: ten-phase spacing at 800 MHz with the line delay brought to 2T by VC
.include ../circuits/dcell.spice
.include ../circuits/biasgen.spice
.include ../circuits/pmux.spice
.include ../circuits/d2s.spice
.include ../circuits/clkin.spice
.include ../circuits/vcdl.spice

.param vcv=1.4 bandv=0 fin=800e6 tedge=45p
Vdd vdd 0 {vdd}

* VC stands for the loop capacitor, ibias for the reference
Vvc vc 0 {vcv}
Iref ibias 0 10u

* 1 in a mismatch sample
Vmismatch mismatch 0 {mc_mm_switch}

* clock through 50 ohm with equal edges
* A kit buffer as the driver would put 17.5 ps of duty error on clk_in at tt.
Vclk clksrc 0 pulse(0 {vdd} 0.3n {tedge} {tedge} {0.5/fin-tedge} {1/fin})
Rclk clksrc clk_in 50

* enable and band
Ven ensrc 0 pwl(0 0 0.5n 0 0.55n {vdd})
Xenbuf ensrc 0 0 vdd vdd clk_en sky130_fd_sc_hd__buf_2
Vband bandsrc 0 {bandv}
Xbandbuf bandsrc 0 0 vdd vdd band sky130_fd_sc_hd__buf_2

* input and line
Xclkin clk_in clk_en inp inn vdd 0 clkin
* range code 2, the nominal bias
Vrng0 rng0 vdd 0
Vrng1 rng1 vdd 0
Vrng2 rng2 0 0
Xline inp inn vc ibias band rng0 rng1 rng2 c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n tap0 tap5 harm vdd 0 vcdl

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
set edge = 45e-12

* supply and mismatch of this run
op
let vt = v(vdd)
set vtop = "$&vt"
let mm = v(mismatch)
set sample = "$&mm"
destroy all

* bands by their line delay in input periods
* The 2T band runs at 800 MHz, and without mismatch the T band follows at 480 MHz. A mismatch
* sample runs the 2T band alone to keep its CPU time down.
if $sample > 0.5
  set bands = ( 2 )
else
  set bands = ( 2 1 )
end

foreach band $bands
  if $band = 2
    set fin = 800e6
    set stem = spacing_t2
    alterparam bandv = $vtop
  else
    set fin = 480e6
    set stem = spacing_t
    alterparam bandv = 0
  end
  if $sample < 0.5 & $band = 2
    set shifts = ( 0 10e-12 -10e-12 )
  else
    set shifts = ( 0 )
  end
  alterparam fin = $fin
  alterparam tedge = $edge
  let target = $band / $fin

  * start on the short side, where every node swings fully
  let vcnow = $vtop - 0.4
  let vcold = 0
  let dold = 0
  let slope = 0
  let found = 1
  set vcs = "$&vcnow"
  alterparam vcv = $vcs
  reset
  let tend = 35e-9
  set tends = "$&tend"
  stop when time > $tends
  tran 10p 2u 0 25p

  foreach shift $shifts
    if found = 0
      break
    end

    * input high time moved, VC searched again as the loop would
    if abs($shift) > 0
      let width = 0.5 / $fin - $edge + $shift
      let pulse = vector(7) * 0
      let pulse[1] = $vtop
      let pulse[2] = 0.3e-9
      let pulse[3] = $edge
      let pulse[4] = $edge
      let pulse[5] = width
      let pulse[6] = 1 / $fin
      alter @vclk[pulse] = pulse
      let tend = tend + 25e-9
      set tends = "$&tend"
      delete all
      stop when time > $tends
      resume
    end

    * VC search, one segment of the same transient a step
    * The bias nodes carry about 2 pF and the line delay settles with a time constant near
    * 20 ns, so each segment takes three delays 9 ns apart and extrapolates them
    * geometrically, at most by three times the last change. The search ends on the delay
    * itself, once it has settled.
    let found = 0
    let segment = 0
    let stops = 0
    let limit = 0.1
    while segment < 14
      let d0 = v(c0p) - v(c0n)
      let d1 = v(c1p) - v(c1n)
      let d2 = v(c2p) - v(c2n)
      let d3 = v(c3p) - v(c3n)
      let d4 = v(c4p) - v(c4n)
      let d5 = v(c5p) - v(c5n)
      let delays = vector(3) * 0
      let stopped = 0
      foreach n 0 1 2
        let ts = tend - 22e-9 + $n * 9e-9
        set tss = "$&ts"
        let e0 = -1
        let e1 = -1
        let e2 = -1
        let e3 = -1
        let e4 = -1
        let e5 = -1
        meas tran e0 when d0=0 rise=1 td=$tss
        if e0 > 0
          set tss = "$&e0"
          meas tran e1 when d1=0 rise=1 td=$tss
        end
        if e1 > 0
          set tss = "$&e1"
          meas tran e2 when d2=0 rise=1 td=$tss
        end
        if e2 > 0
          set tss = "$&e2"
          meas tran e3 when d3=0 rise=1 td=$tss
        end
        if e3 > 0
          set tss = "$&e3"
          meas tran e4 when d4=0 rise=1 td=$tss
        end
        if e4 > 0
          set tss = "$&e4"
          meas tran e5 when d5=0 rise=1 td=$tss
        end
        let delay = e5 - e0
        if e5 > 0 & delay > 0.5 * target & delay < 1.5 * target
          let delays[$n] = delay
        else
          let stopped = 1
        end
      end

      let dlast = delays[2]
      let step1 = delays[1] - delays[0]
      let step2 = delays[2] - delays[1]
      let ratio = 0
      if step1 * step2 > 0
        let ratio = step2 / step1
      end
      if ratio > 0.75
        let ratio = 0.75
      end
      let dnow = dlast + step2 * ratio / (1 - ratio)
      echo spacing search: band $band shift $shift vc $&vcnow delays $&delays settled $&dnow stopped $&stopped
      if stopped = 0 & abs(dlast - target) < 1e-12 & abs(step2) < 0.5e-12
        let found = 1
        break
      end

      * next VC
      * The secant step is cut to 0.8 and to a limit that halves at every stop, because
      * the delays still lag when read and a line pushed past its stop may stay stopped.
      * The slope is kept when two points lie within 20 mV, where the extrapolation error
      * of a few ps would swamp it. A stopped line goes back to the last VC where it ran.
      if stopped > 0
        let stops = stops + 1
        if vcold = 0 | stops > 2
          let segment = 99
          break
        end
        let limit = limit / 2
        let vcnext = vcold
      else
        if abs(vcnow - vcold) > 0.02 & vcold > 0
          let slope = (dnow - dold) / (vcnow - vcold)
        end
        if slope < 0
          let vcnext = vcnow + 0.8 * (target - dnow) / slope
        else
          let vcnext = vcnow - 0.2
        end
        if vcold > 0 & vcnext < vcnow - limit
          let vcnext = vcnow - limit
        end
        let vcold = vcnow
        let dold = dnow
      end
      if vcnext > $vtop
        let vcnext = $vtop
      end
      let vcnow = vcnext
      set vcs = "$&vcnow"
      alter vvc dc = $vcs
      let tend = tend + 25e-9
      set tends = "$&tend"
      delete all
      stop when time > $tends
      resume
      let segment = segment + 1
    end

    if found = 0
      if segment = 99
        echo spacing search: the line stops before its delay reaches $band input periods
        wrdata {$stem}_stopped.txt vc c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n
      else
        echo spacing search: no VC within 14 steps gives a line delay of $band input periods
      end
    else
      * measuring window at the VC found
      let tend = tend + 10 / $fin
      set tends = "$&tend"
      delete all
      stop when time > $tends
      resume
      if $shift = 0
        wrdata {$stem}.txt vc vdd clk_in c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
      end
      if $shift > 0
        wrdata spacing_duty_hi.txt vc vdd clk_in c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
      end
      if $shift < 0
        wrdata spacing_duty_lo.txt vc vdd clk_in c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
      end
    end
  end
  destroy all
end
.endc
.end
