line bench: vcdl delay against VC in both bands and every code, band edges at their own frequency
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

* clock through 50 ohm, enable and band
Vclk clksrc 0 pulse(0 {vdd} 0.3n 40p 40p 1.21n 2.5n)
Rclk clksrc clk_in 50
Ven ensrc 0 pwl(0 0 0.5n 0 0.55n {vdd})
Xenbuf ensrc 0 0 vdd vdd clk_en sky130_fd_sc_hd__buf_2
Vband bandsrc 0 0
Xbandbuf bandsrc 0 0 vdd vdd band sky130_fd_sc_hd__buf_2

* input and line, the line on its own supply for its power
Xclkin clk_in clk_en inp inn vdd 0 clkin
Vddline vddline 0 {vdd}
* range code, thermometer coded, set by the control section
Vrng0 rng0 0 0
Vrng1 rng1 0 0
Vrng2 rng2 0 0
Xline inp inn vc ibias band rng0 rng1 rng2 c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n tap0 tap5 harm vddline 0 vcdl

* band divider inputs on the two real taps, equal loads
Xtl0 tap0 0 0 vdd vdd tapl0 sky130_fd_sc_hd__inv_1
Xtl5 tap5 0 0 vdd vdd tapl5 sky130_fd_sc_hd__inv_1

* phase muxes as in the top level
* The output buffers and their 20 fF loads are left out: every tap sees only the input
* inverters of its muxes, so they do not move the line, and the spacing bench carries them.
Xbandb band 0 0 vdd vdd bandb sky130_fd_sc_hd__inv_2
Xmux0 c0p c0n c0p c0n band bandb y0p y0n vdd 0 pmux
Xmux1 c3n c3p c4n c4p band bandb y1p y1n vdd 0 pmux
Xmux2 c1p c1n c3p c3n band bandb y2p y2n vdd 0 pmux
Xmux3 c4n c4p c2n c2p band bandb y3p y3n vdd 0 pmux
Xmux4 c2p c2n c1p c1n band bandb y4p y4n vdd 0 pmux

.options method=trap
.csparam supply = {vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* KLU at ff only, where it saves about a tenth of the run. The solver must be chosen before the
* first analysis, so the corner is read from its supply.
if supply > 1.85
  option klu
end

* supply of this corner and the VC points
* At the fast corner the usable top lies within 50 mV of 1.5 V, so 1.15 V takes its place.
op
let vt = v(vdd)
set vtop = "$&vt"
let vh = vt - 0.4
set vhigh = "$&vh"
destroy all
let tmp = $vhigh
if tmp > 1.45
  set p2 = 1.15
  set toppoint = 6
  set fast = 1
else
  set p2 = $vhigh
  set toppoint = 5
  set fast = 0
end
set p0 = 0.3
set p1 = 0.8
set p3 = 1.5

* Every point is a transient of its own from the operating point at its VC, code and band.
* Stepping VC within one long transient left the bias nodes slewing for well over 20 ns at
* low current. From the operating point the line's start pulls vbp down by about 35 mV, and
* the bias then recovers with about 15 ns, so each point runs on in 5 ns steps from 25 ns until
* its delay moves by under 0.4% over the last 5 ns, or to 70 ns. No reset is needed between
* points, because only sources change, and a reset would reload the kit (about 14 s).
set run = 0
echo kind band code vc fin run start stop > line_segments.txt
save vc band vdd clk_in c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n tap0 tap5 vddline#branch xline.xc1.midn xline.xc1.midp xline.xc2.midn xline.xc2.midp xline.xc3.midn xline.xc3.midp xline.xc4.midn xline.xc4.midp xline.xc5.midn xline.xc5.midp

* plan items
* 10 to 13 set the code, 0 to 3 are the VC points by number
* 4 is point 0 with the bottom edge check, 5 and 6 are points 2 and 3 with the top edge check
* 7 and 8 are point 1 with the bottom or top check, run only where the outer check failed
* 20 and 21 are bisection steps of the bottom or top search, run only where point 1 passed
* An edge whose outer check fails is searched along its own code's curve between the outer VC
* and 0.8 V, because the swing at the edge's own frequency can pass a little way inwards.
foreach band 0 1
  if $band = 0
    set bandname = t
    set cycles = 1
    alter vband dc = 0
  else
    set bandname = t2
    set cycles = 2
    alter vband dc = $vtop
  end
  if $toppoint = 5
    set plan = ( 10 4 7 2 3 20 20 20 11 0 1 2 3 12 0 1 2 3 13 0 5 8 3 21 21 21 )
  else
    set plan = ( 10 4 7 2 3 20 20 20 11 0 1 2 3 12 0 1 2 3 13 0 6 8 2 21 21 21 )
  end
  set bottomfail = 0
  set topfail = 0
  set bottomsearch = 0
  set topsearch = 0

  foreach item $plan
    set active = 1
    if $item > 9.5 & $item < 13.5
      let tmp = $item - 10
      set code = "$&tmp"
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
      set active = 0
    end
    if $item = 20 & $bottomsearch = 0
      set active = 0
    end
    if $item = 21 & $topsearch = 0
      set active = 0
    end

    if $active = 1
      set check = 0
      set kind = point
      set pointkind = point
      set vcx = $p0
      if $item = 1
        set vcx = $p1
      end
      if $item = 2
        set vcx = $p2
      end
      if $item = 3
        set vcx = $p3
      end
      if $item = 4
        set check = 1
        set kind = bottom
      end
      if $item = 5
        set vcx = $p2
        set check = 2
        set kind = top
      end
      if $item = 6
        set vcx = $p3
        set check = 2
        set kind = top
      end
      if $item = 7
        set vcx = $p1
        if $bottomfail = 1
          set check = 1
          set kind = bottom
        end
      end
      if $item = 8
        set vcx = $p1
        if $topfail = 1
          set check = 2
          set kind = top
        end
      end
      if $item = 20
        let tmp = ($bottompass + $bottomlimit) / 2
        set vcx = "$&tmp"
        set check = 1
        set kind = bottom
        set pointkind = search
      end
      if $item = 21
        let tmp = ($toppass + $toplimit) / 2
        set vcx = "$&tmp"
        set check = 2
        set kind = top
        set pointkind = search
      end
      alter vvc dc = $vcx
      let pulse = vector(7) * 0
      let pulse[1] = $vtop
      let pulse[2] = 0.3e-9
      let pulse[3] = 40e-12
      let pulse[4] = 40e-12
      let pulse[5] = 1.25e-9 - 40e-12
      let pulse[6] = 2.5e-9
      alter @vclk[pulse] = pulse
      let tmp = $run + 1
      set run = "$&tmp"

      * An edge check runs on in its point's transient, so the point takes the check's step:
      * 50 points a cycle up to 500 MHz at the bottoms, 800 MHz at the T band's top and
      * 1.25 GHz at the 2T band's.
      set tmax = 50p
      if $check = 1
        set tmax = 40p
      end
      if $check = 2
        set tmax = 25p
        if $cycles = 2
          set tmax = 16p
        end
      end

      * At ff a time point takes about twice the Newton iterations at 50 ps as at 20 ps, and the
      * chain delays jump by up to 30 ps, so points pass or fail the settling test by chance. At
      * 20 ps they settle smoothly and most end at the first test. The top checks then keep 50
      * points a cycle up to 1.25 and 2 GHz.
      if $fast = 1
        set tmax = 20p
        if $check = 2
          set tmax = 16p
          if $cycles = 2
            set tmax = 10p
          end
        end
      end
      set segend = 25e-9
      stop when time > $segend
      tran 10p 1u 0 $tmax

      * settling
      * The deck reads the chains the post step reads, the last two complete rising and falling
      * chains against the two before them, and ends the point just after the later of its two
      * last chains so that the post step finds the same ones. Chains a fixed time before the
      * end passed points at ff whose last chains still moved by 0.7%.
      set more = 1
      while $more = 1
        let x0 = v(c0p) - v(c0n)
        let x1 = v(c1p) - v(c1n)
        let x2 = v(c2p) - v(c2n)
        let x3 = v(c3p) - v(c3n)
        let x4 = v(c4p) - v(c4n)
        let x5 = v(c5p) - v(c5n)
        let tnow = $segend
        let last = vector(2) * 0
        let earlier = vector(2) * 0
        let ends = vector(2) * 0
        let enough = 1
        set side = 0
        foreach edge rise fall
          * A chain is measured only where the last one's line delay, 20% up, ends it before
          * the data does, because a measure that finds nothing fails the whole run.
          let delays = vector(16) * 0
          let found = 0
          let bound = 0
          let from = tnow - 20e-9
          let going = 1
          let e0 = -1
          meas tran e0 when x0=0 $edge=1 from=$&from
          while going > 0.5
            let reach = e0 + 1.2 * bound
            if bound > 0 & reach > tnow
              let going = 0
            else
              let e1 = -1
              let e2 = -1
              let e3 = -1
              let e4 = -1
              let e5 = -1
              meas tran e1 when x1=0 $edge=1 from=$&e0
              meas tran e2 when x2=0 $edge=1 from=$&e1
              meas tran e3 when x3=0 $edge=1 from=$&e2
              meas tran e4 when x4=0 $edge=1 from=$&e3
              meas tran e5 when x5=0 $edge=1 from=$&e4
              if e0 > 0 & e1 > e0 & e2 > e1 & e3 > e2 & e4 > e3 & e5 > e4 & e5 < tnow & found < 15.5
                set slot = "$&found"
                let delays[$slot] = e5 - e0
                let found = found + 1
                let bound = e5 - e0
                let ends[$side] = e5
                let next = e0 + 2.6e-9
                if next < tnow
                  let from = e0 + 1e-12
                  meas tran e0 when x0=0 $edge=1 from=$&from
                else
                  let going = 0
                end
              else
                let going = 0
              end
            end
          end
          if found > 3.5
            let tmp = found - 1
            set k1 = "$&tmp"
            let tmp = found - 2
            set k2 = "$&tmp"
            let tmp = found - 3
            set k3 = "$&tmp"
            let tmp = found - 4
            set k4 = "$&tmp"
            let last[$side] = (delays[$k1] + delays[$k2]) / 2
            let earlier[$side] = (delays[$k3] + delays[$k4]) / 2
          else
            let enough = 0
          end
          set side = 1
        end
        let dline = 0
        let moving = 1
        if enough > 0.5
          let dline = (last[0] + last[1]) / 2
          let moving = abs(last[0] + last[1] - earlier[0] - earlier[1]) / (last[0] + last[1])
        end
        if moving < 4e-3 | tnow > 69e-9
          set more = 0
        else
          let tmp = tnow + 5e-9
          set segend = "$&tmp"
          delete all
          stop when time > $segend
          resume
        end
      end
      let pointend = tnow
      if enough > 0.5
        let pointend = ends[0] + 0.2e-9
        if ends[1] > ends[0]
          let pointend = ends[1] + 0.2e-9
        end
      end
      echo $pointkind $bandname $code $vcx 400e6 $run 0 $&pointend >> line_segments.txt

      if $check > 0
        * The check runs at the edge's own frequency from the last chains, 1% up, so that a
        * delay still settling leaves the check above the edge.
        if dline > 0
          let fedge = 1.01 * $cycles / dline
        else
          echo line: no edge through the line before the $kind edge check, band $bandname code $code
          let fedge = 400e6
        end
        let pedge = 1 / fedge

        * The 400 MHz clock next rises 0.3 ns after the point's run stops, inside its low phase,
        * and the edge clock starts there, so no pulse is cut short.
        let seg = $segend
        let tdclk = seg + 0.3e-9
        let pulse = vector(7) * 0
        let pulse[1] = $vtop
        let pulse[2] = tdclk
        let pulse[3] = 40e-12
        let pulse[4] = 40e-12
        let pulse[5] = pedge / 2 - 40e-12
        let pulse[6] = pedge
        alter @vclk[pulse] = pulse
        let tend = tdclk + 6 * pedge + pedge / 2 + 0.1 * pedge
        set tends = "$&tend"
        delete all
        stop when time > $tends
        resume
        echo $kind $bandname $code $vcx $&fedge $run $segend $&tend >> line_segments.txt

        * worst swing over the last three cycles, which steers the search only; the post
        * step judges every check again from the record
        let swingfrom = tend - 3 * pedge
        let worst = 1000
        foreach node c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n xline.xc1.midn xline.xc1.midp xline.xc2.midn xline.xc2.midp xline.xc3.midn xline.xc3.midp xline.xc4.midn xline.xc4.midp xline.xc5.midn xline.xc5.midp
          let peak = 0
          meas tran peak pp v($node) from=$&swingfrom to=$&tend
          let pct = peak / $vtop * 100
          if pct < worst
            let worst = pct
          end
        end
        set passed = 0
        if worst > 90 - 1e-6
          set passed = 1
        end
        echo line: $kind check, band $bandname code $code VC $vcx swing $&worst passed $passed

        * search state
        if $item = 4 & $passed = 0
          set bottomfail = 1
        end
        if $item = 5 & $passed = 0
          set topfail = 1
        end
        if $item = 6 & $passed = 0
          set topfail = 1
        end
        if $item = 7 & $passed = 1
          set bottomsearch = 1
          set bottompass = $p1
          set bottomlimit = $p0
        end
        if $item = 8 & $passed = 1
          set topsearch = 1
          set toppass = $p1
          if $toppoint = 6
            set toplimit = $p3
          else
            set toplimit = $p2
          end
        end
        if $item = 20
          if $passed = 1
            set bottompass = $vcx
          else
            set bottomlimit = $vcx
          end
        end
        if $item = 21
          if $passed = 1
            set toppass = $vcx
          else
            set toplimit = $vcx
          end
        end
      end
      delete all
      wrdata line_run_{$run}.txt vc band vdd clk_in c0p c0n c1p c1n c2p c2n c3p c3n c4p c4n c5p c5n tap0 tap5 i(vddline) xline.xc1.midn xline.xc1.midp xline.xc2.midn xline.xc2.midp xline.xc3.midn xline.xc3.midp xline.xc4.midn xline.xc4.midp xline.xc5.midn xline.xc5.midp
      destroy all
    end
  end
end
.endc
.end
