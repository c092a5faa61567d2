spacing bench: ten-phase spacing and cell duty drift at 800 MHz, 2T band, and at 480 MHz, T band
.include ../circuits/dcell.spice
.include ../circuits/biasgen.spice
.include ../circuits/pmux.spice
.include ../circuits/d2s.spice
.include ../circuits/clkin.spice
.include ../circuits/vcdl.spice

Vdd vdd 0 {vdd}

* VC stands for the loop capacitor, ibias for the reference
Vvc vc 0 1
Iref ibias 0 10u

* 1 in a mismatch sample
Vmismatch mismatch 0 {mc_mm_switch}

* clock through 50 ohm with equal edges
* A kit buffer as the driver would put 17.5 ps of duty error on clk_in at tt.
Vclk clksrc 0 pulse(0 {vdd} 0.3n 45p 45p 580p 1.25n)
Rclk clksrc clk_in 50

* enable and band
Ven ensrc 0 pwl(0 0 0.5n 0 0.55n {vdd})
Xenbuf ensrc 0 0 vdd vdd clk_en sky130_fd_sc_hd__buf_2
Vband bandsrc 0 {vdd}
Xbandbuf bandsrc 0 0 vdd vdd band sky130_fd_sc_hd__buf_2

* input and line
Xclkin clk_in clk_en inp inn vdd 0 clkin
* range code, thermometer coded, set by the control section
Vrng0 rng0 0 {vdd}
Vrng1 rng1 0 {vdd}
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

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* supply and mismatch of this run
op
let vt = v(vdd)
set vtop = "$&vt"
let vh = vt - 0.4
set vhigh = "$&vh"
let vm = (vh + 0.3) / 2
set vmiddle = "$&vm"
let mm = v(mismatch)
set sample = "$&mm"
destroy all

* Each band runs from the operating point at code 2 and the middle of the usable VC, and VC is
* then trimmed in the same transient towards a line delay of 2T at 800 MHz (T at 480 MHz). A
* fresh start for each VC would not help, because the line's start pulls vbp down by about
* 35 mV and the bias takes 40 to 60 ns to recover. The window of nine cycles follows once the
* delay is within 4% and settled, and quorum_taps.spacing takes the rest of the way to 2T by
* scaling the line's share of each phase. The code moves only where VC would leave the usable
* range.
echo kind band fin shift run start stop > spacing_segments.txt
save vc band vdd clk_in c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
set ramp = 45e-12
set bands = ( 2 1 )
if $sample > 0.5
  set bands = ( 2 )
end

foreach cycles $bands
  if $cycles = 2
    set f = 800e6
    set bandname = t2
    set kind = main
    set run = 1
    alter vband dc = $vtop
  else
    set f = 480e6
    set bandname = t
    set kind = t_band
    set run = 2
    alter vband dc = 0
  end
  let tmp = 1 / (50 * $f)
  set tmax = "$&tmp"
  let tmp = $cycles / $f * 1e12
  set target = "$&tmp"
  let pulse = vector(7) * 0
  let pulse[1] = $vtop
  let pulse[2] = 0.3e-9
  let pulse[3] = $ramp
  let pulse[4] = $ramp
  let pulse[5] = 0.5 / $f - $ramp
  let pulse[6] = 1 / $f
  alter @vclk[pulse] = pulse
  set code = 2
  alter vrng0 dc = $vtop
  alter vrng1 dc = $vtop
  alter vrng2 dc = 0
  set vcnow = $vmiddle
  alter vvc dc = $vcnow

  * VC trim, checked every 5 ns from 30 ns on
  * The line's start and every step leave the delay trailing for tens of ns, and a trim that
  * acted on a trailing delay walked VC the wrong way. VC therefore moves only once the delay
  * moves by under 1% over 5 ns and lies more than 4% off: by the whole error through the secant
  * of the last two steps (a typical line gain of -1.25 ns/V at first), at most 0.3 V. A secant
  * outside half to three times that gain comes from a delay still trailing and is not taken.
  set tnow = 30e-9
  set dold = 0
  set trims = 0
  set gain = -1250
  set vstep_from = 0
  set dstep_from = 0
  set trimming = 1
  stop when time > $tnow
  tran 10p 1u 0 $tmax
  while $trimming = 1
    let tcheck = $tnow
    let x0 = v(c0p) - v(c0n)
    let x1 = v(c1p) - v(c1n)
    let x2 = v(c2p) - v(c2n)
    let x3 = v(c3p) - v(c3n)
    let x4 = v(c4p) - v(c4n)
    let x5 = v(c5p) - v(c5n)
    let dsum = 0
    let edges = 0
    foreach edge rise fall
      let from = tcheck - 1 / $f - 1.15 * $target * 1e-12
      let e0 = -1
      let e1 = -1
      let e2 = -1
      let e3 = -1
      let e4 = -1
      let e5 = -1
      meas tran e0 when x0=0 $edge=1 from=$&from
      meas tran e1 when x1=0 $edge=1 from=$&e0
      meas tran e2 when x2=0 $edge=1 from=$&e1
      meas tran e3 when x3=0 $edge=1 from=$&e2
      meas tran e4 when x4=0 $edge=1 from=$&e3
      meas tran e5 when x5=0 $edge=1 from=$&e4
      if e0 > 0 & e1 > e0 & e2 > e1 & e3 > e2 & e4 > e3 & e5 > e4 & e5 < tcheck
        let dsum = dsum + (e5 - e0) * 1e12
        let edges = edges + 1
      end
    end
    let tmp = $trims + 1
    set trims = "$&tmp"
    let vnext = $vcnow
    if edges > 1.5
      let dnow = dsum / 2
      echo trim $bandname at code $code: VC $vcnow V, line $&dnow ps
      let miss = (dnow - $target) / $target
      let moved = abs(dnow - $dold) / $target
      set dold = "$&dnow"
      if moved < 4e-3 & abs(miss) < 0.04
        set trimming = 0
      else
        if moved < 0.01 & abs(miss) >= 0.04
          * secant of the last two steps, where it is sane
          if $vstep_from > 0
            let dv = $vcnow - $vstep_from
            if abs(dv) > 0.02
              let secant = (dnow - $dstep_from) / dv
              if secant < -600 & secant > -4000
                set gain = "$&secant"
              end
            end
          end
          set vstep_from = $vcnow
          set dstep_from = "$&dnow"
          let vstep = ($target - dnow) / $gain
          if vstep > 0.3
            let vstep = 0.3
          end
          if vstep < -0.3
            let vstep = -0.3
          end
          let vnext = $vcnow + vstep
          set dold = 0
        end
      end
    else
      * a line that does not carry the edges is too slow
      echo trim $bandname at code $code: VC $vcnow V, no edge through the line
      let vnext = $vcnow + 0.05
      set dold = 0
    end

    * code change where VC, already at an end of the usable range, would have to leave it
    let codenext = $code
    if vnext > $vhigh
      let vnext = $vhigh
      if $vcnow >= $vhigh & $code < 3
        let codenext = $code + 1
        let vnext = $vmiddle
      end
    end
    if vnext < 0.3
      let vnext = 0.3
      if $vcnow <= 0.3 & $code > 0
        let codenext = $code - 1
        let vnext = $vmiddle
      end
    end
    if codenext <> $code
      set code = "$&codenext"
      alter vrng0 dc = 0
      alter vrng1 dc = 0
      alter vrng2 dc = 0
      if $code > 0
        alter vrng0 dc = $vtop
      end
      if $code > 1
        alter vrng1 dc = $vtop
      end
      if $code > 2
        alter vrng2 dc = $vtop
      end
      set dold = 0
      set vstep_from = 0
    end
    set vcnow = "$&vnext"
    if $trims >= 30
      echo spacing: the $bandname band did not come within 4% of its target delay and settle
      set trimming = 0
    end

    * next check, or the window
    if $trimming = 1
      alter vvc dc = $vcnow
      let tmp = tcheck + 5e-9
    else
      let tmp = tcheck + 9 / $f
    end
    set tnow = "$&tmp"
    delete all
    stop when time > $tnow
    resume
  end
  echo {$bandname}_trim_code = $code
  echo {$bandname}_trims = $trims
  let tmp = $tnow - 9 / $f
  set wstart = "$&tmp"
  echo $kind $bandname $f 0 $run $wstart $tnow >> spacing_segments.txt

  * input high time 10 ps longer and shorter, VC held, without mismatch only
  if $cycles = 2
    if $sample < 0.5
      foreach shift 10e-12 -10e-12
        if $shift > 0
          set kind = duty_hi
        else
          set kind = duty_lo
        end
        let pulse = vector(7) * 0
        let pulse[1] = $vtop
        let pulse[2] = 0.3e-9
        let pulse[3] = $ramp
        let pulse[4] = $ramp
        let pulse[5] = 0.5 / $f - $ramp + $shift
        let pulse[6] = 1 / $f
        alter @vclk[pulse] = pulse
        let tmp = $tnow + 3 / $f
        set wstart = "$&tmp"
        let tmp = $tnow + 12 / $f
        set tnow = "$&tmp"
        delete all
        stop when time > $tnow
        resume
        echo $kind t2 $f $shift 1 $wstart $tnow >> spacing_segments.txt
      end
    end
  end
  wrdata spacing_run_{$run}.txt vc band vdd clk_in c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9
  delete all
  destroy all
end
.endc
.end
