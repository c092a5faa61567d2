dcell sizing sweep: cell delay against starving current and band
.include ../../circuits/dcell.spice
.include ../../circuits/pmux.spice
.include ../../circuits/d2s.spice

.param iref=20u auxv=0 fin=400e6
Vdd vdd 0 {vdd}

* bias, diodes equal to the stage 1 starving pair
Irefp vbp 0 {iref}
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Irefn vdd vbn {iref}
XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band level
Vauxsrc auxsrc 0 {auxv}
Xauxbuf auxsrc 0 0 vdd vdd aux sky130_fd_sc_hd__buf_2

* differential drive from the clock
Vck ck 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/fin-50p} {1/fin})
Xckb ck 0 0 vdd vdd ckb sky130_fd_sc_hd__clkbuf_4
Xckn ckb 0 0 vdd vdd ckbn sky130_fd_sc_hd__inv_2
Xpre ckb ckbn ckb_p ckb_n vbp vbn aux vdd 0 dcell

* front cell, cell under test, load cell
Xc0 ckb_p ckb_n c0p c0n vbp vbn aux vdd 0 dcell
Xc1 c0p c0n c1p c1n vbp vbn aux vdd 0 dcell
Xc2 c1p c1n c2p c2n vbp vbn aux vdd 0 dcell
Xc3 c2p c2n c3p c3n vbp vbn aux vdd 0 dcell

* tap loads, two mux inputs and a tap buffer each
Xm0 c0p c0n c0p c0n 0 vdd m0p m0n vdd 0 pmux
Xm1 c1p c1n c1p c1n 0 vdd m1p m1n vdd 0 pmux
Xm2 c2p c2n c2p c2n 0 vdd m2p m2n vdd 0 pmux
Xb0 c0p c0n b0 vdd 0 d2s
Xb1 c1p c1n b1 vdd 0 d2s
Xb2 c2p c2n b2 vdd 0 d2s
Cb0 b0 0 2f
Cb1 b1 0 2f
Cb2 b2 0 2f

.options method=trap
.control
set num_threads=1

* cell delay and output swing against stage 1 current
* The 2T band runs at 800 MHz, where its lock point is a 500 ps cell, and at 546 MHz for the long end.
foreach run 0 1 2
  if $run = 0
    alterparam auxv = 1.8
    alterparam fin = 480e6
    set band = t
    set currents = ( 8 10 12 14 18 22 30 40 )
  end
  if $run = 1
    alterparam auxv = 0
    alterparam fin = 800e6
    set band = t2_800mhz
    set currents = ( 18 20 22 26 30 40 )
  end
  if $run = 2
    alterparam auxv = 0
    alterparam fin = 546e6
    set band = t2_546mhz
    set currents = ( 12 14 16 18 )
  end
  foreach ir $currents
    alterparam iref = {$ir}e-6
    reset
    tran 10p 14n 0 10p
    let x1 = v(c1p) - v(c1n)
    let x2 = v(c2p) - v(c2n)
    let ta = -1
    let tb = -1
    let tc = -1
    let td = -1
    meas tran ta when x1=0 rise=4
    meas tran tb when x2=0 rise=4
    meas tran tc when x1=0 fall=4
    meas tran td when x2=0 fall=4
    let hi = 0
    let lo = 1.8
    meas tran hi max v(c2p) from=9n to=14n
    meas tran lo min v(c2p) from=9n to=14n
    if ta > 0 and tb > 0 and tc > 0 and td > 0
      let cell_ps = (tb - ta + td - tc) * 0.5e12
      let swing_pct = (hi - lo) / v(vdd)[0] * 100
      echo cell_{$band}_ps_i{$ir}ua = $&cell_ps
      echo swing_{$band}_pct_i{$ir}ua = $&swing_pct
    else
      echo sweep_dcell: no edge at {$ir} uA in band $band
    end
  end
end
.endc
.end
