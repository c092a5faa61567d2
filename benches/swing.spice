swing bench: node swing near the 2T lock delay at 800 and 546 MHz, and stage rise/fall match
.include ../circuits/dcell.spice
.include ../circuits/biasgen.spice
.include ../circuits/pmux.spice
.include ../circuits/d2s.spice
.include ../circuits/clkin.spice
.include ../circuits/vcdl.spice

Vdd vdd 0 {vdd}

* VC stands for the loop capacitor, ibias for the reference
Vvc vc 0 0.3
Iref ibias 0 10u

* clock, enable and band, 2T band throughout
Vclk clksrc 0 pulse(0 {vdd} 0.3n 40p 40p 1.21n 2.5n)
Rclk clksrc clk_in 50
Ven ensrc 0 pwl(0 0 0.5n 0 0.55n {vdd})
Xenbuf ensrc 0 0 vdd vdd clk_en sky130_fd_sc_hd__buf_2
Xbandbuf vdd 0 0 vdd vdd band sky130_fd_sc_hd__buf_2

* input and line
Xclkin clk_in clk_en inp inn vdd 0 clkin
* range code, thermometer coded, set by the control section
Vrng0 rng0 0 0
Vrng1 rng1 0 0
Vrng2 rng2 0 0
Xline inp inn vc ibias band rng0 rng1 rng2 c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n tap0 tap5 harm vdd 0 vcdl

* band divider inputs on the two real taps
Xtl0 tap0 0 0 vdd vdd tapl0 sky130_fd_sc_hd__inv_1
Xtl5 tap5 0 0 vdd vdd tapl5 sky130_fd_sc_hd__inv_1

* phase muxes as in the top level
* The output buffers are left out, as in the line bench: a tap sees only its mux inputs.
Xbandb band 0 0 vdd vdd bandb sky130_fd_sc_hd__inv_2
Xmux0 c0p c0n c0p c0n band bandb y0p y0n vdd 0 pmux
Xmux1 c3n c3p c4n c4p band bandb y1p y1n vdd 0 pmux
Xmux2 c1p c1n c3p c3n band bandb y2p y2n vdd 0 pmux
Xmux3 c4n c4p c2n c2p band bandb y3p y3n vdd 0 pmux
Xmux4 c2p c2n c1p c1n band bandb y4p y4n vdd 0 pmux

.options method=trap
.control
set num_threads=1

op
let vt = v(vdd)
set vtop = "$&vt"
let vh = vt - 0.4
set vhigh = "$&vh"
let vm = (vh + 0.3) / 2
set vmiddle = "$&vm"
destroy all

* Stepping VC within one transient leaves the bias nodes slewing for tens of ns at low current,
* and the line's start from rest pulls vbp down by about 35 mV, so each point starts from the
* operating point at a middle VC and trims it in small steps. Only sources change between the
* points, so no reset (and no reload of the kit) is needed. The stage rise and fall match is
* measured on the line bench's settled 2T points.
save c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n xline.xc1.midn xline.xc1.midp xline.xc2.midn xline.xc2.midp xline.xc3.midn xline.xc3.midp xline.xc4.midn xline.xc4.midp xline.xc5.midn xline.xc5.midp

* VC trim to the target delay at each frequency, then the worst swing there
* Each point runs at the code the control block picks there, from the operating point at the
* middle of the usable VC, and VC is trimmed in the same transient, checked every 5 ns. The
* line's start and every step leave the delay trailing for tens of ns, so VC moves only once the
* delay moves by under 1% over 5 ns: by the whole error through the secant of the last two steps
* (a typical slope for the code at first, and only a secant of 100 to 1000 ps/V, since a smaller
* one comes from a delay still trailing), at most 0.3 V. A line that does not carry its edges
* counts as too long, so VC moves up until it switches again. The swing is read over the last
* three cycles once the cell is within 4 ps of its target and moves by under 1% over 5 ns, or
* once VC rests at an end of the usable range, where the cell is as close as the code gets.
foreach point 800 546
  if $point = 800
    set f = 800e6
    set target = 550
    set code = 3
    set gain = -200
  else
    set f = 546e6
    set target = 806
    set code = 0
    set gain = -400
  end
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
  let pulse = vector(7) * 0
  let pulse[1] = $vtop
  let pulse[2] = 0.3e-9
  let pulse[3] = 40e-12
  let pulse[4] = 40e-12
  let pulse[5] = 0.5 / $f - 40e-12
  let pulse[6] = 1 / $f
  alter @vclk[pulse] = pulse
  let tmp = 1 / (50 * $f)
  set tmax = "$&tmp"
  set vcnow = $vmiddle
  alter vvc dc = $vcnow

  * the first check after 30 ns, which leave most of the line's start behind
  set tnow = 30e-9
  set dold = 0
  set dnow = 0
  set trims = 0
  set vstep_from = 0
  set dstep_from = 0
  * ending: 0 out of checks, 1 at the target, 2 at an end of the usable VC or a stopped line
  set ending = 0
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
    let from = tcheck - 1 / $f - 5.75 * $target * 1e-12
    let dsum = 0
    let edges = 0
    foreach edge rise fall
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
        let dsum = dsum + (e5 - e0) / 5 * 1e12
        let edges = edges + 1
      end
    end

    * A stuck line still gives noise crossings of c5, so its differential swing must be real too.
    let twin = tcheck - 3 / $f
    let x5hi = 0
    let x5lo = 0
    meas tran x5hi max x5 from=$&twin
    meas tran x5lo min x5 from=$&twin
    let x5pp = (x5hi - x5lo) / $vtop
    let tmp = $trims + 1
    set trims = "$&tmp"
    let vnext = $vcnow
    let moved = 1
    set vread = $vcnow
    if edges > 1.5 & x5pp > 1
      let dcell = dsum / 2
      echo trim $point MHz at code $code: VC $vcnow V, cell $&dcell ps
      let moved = abs(dcell - $dold) / dcell
      set dold = "$&dcell"
      set dnow = "$&dcell"
      let near = abs(dcell - $target)
      if moved < 0.01 & near < 4
        set trimming = 0
        set ending = 1
      else
        if moved < 0.01
          * secant of the last two steps, where it is sane
          if $vstep_from > 0
            let dv = $vcnow - $vstep_from
            if abs(dv) > 0.02
              let secant = (dcell - $dstep_from) / dv
              if secant < -100 & secant > -1000
                set gain = "$&secant"
              end
            end
          end
          set vstep_from = $vcnow
          set dstep_from = "$&dcell"
          let vstep = ($target - dcell) / $gain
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
      echo trim $point MHz at code $code: VC $vcnow V, no edge through the line
      let vnext = $vcnow + 0.05
      set dold = 0
      set dnow = 0
      if $vcnow >= $vhigh
        set trimming = 0
        set ending = 2
      end
    end

    * at either end of the usable VC the cell is as close as this code gets
    if vnext > $vhigh
      let vnext = $vhigh
      if $vcnow >= $vhigh & moved < 4e-3
        set trimming = 0
        set ending = 2
      end
    end
    if vnext < 0.3
      let vnext = 0.3
      if $vcnow <= 0.3 & moved < 4e-3
        set trimming = 0
        set ending = 2
      end
    end
    set vcnow = "$&vnext"
    if $trims >= 30
      set trimming = 0
      set ending = 0
    end
    if $trimming = 1
      alter vvc dc = $vcnow
      let tmp = tcheck + 5e-9
      set tnow = "$&tmp"
      delete all
      stop when time > $tnow
      resume
    end
  end
  echo search $point MHz: VC $vread V, cell $dnow ps after $trims checks

  * worst node swing of cells 1 to 5 over the last three cycles
  * A trim that ran out of checks with the line still switching never reached the target, so
  * it prints no swing. One whose line stopped prints the stopped line's swing.
  set report = 1
  if $ending = 0
    if $dnow > 0
      set report = 0
      echo swing: the $point MHz trim ended at a $dnow ps cell without reaching $target ps
    end
  end
  let twin = $tnow - 3 / $f
  let worst = 100
  foreach node xline.xc1.midn xline.xc1.midp c1p c1n xline.xc2.midn xline.xc2.midp c2p c2n xline.xc3.midn xline.xc3.midp c3p c3n xline.xc4.midn xline.xc4.midp c4p c4n xline.xc5.midn xline.xc5.midp c5p c5n
    let hi = -1
    let lo = -1
    meas tran hi max v($node) from=$&twin
    meas tran lo min v($node) from=$&twin
    let pct = (hi - lo) / $vtop * 100
    if pct < worst
      let worst = pct
    end
  end
  if $report = 1
    echo swing_{$point}_pct = $&worst
  else
    echo swing at the end of the $point MHz trim: $&worst %
  end
  echo swing_{$point}_cell_ps = $dnow
  echo swing_{$point}_vc = $vread
  echo swing_{$point}_code = $code
  echo swing_{$point}_checks = $trims
  delete all
  destroy all
end
.endc
.end
