dcell bench: one cell between two cells with tap loads, delay per edge and supply sensitivity
.include ../circuits/dcell.spice
.include ../circuits/biasgen.spice
.include ../circuits/pmux.spice
.include ../circuits/d2s.spice

.param vcv=0.9 auxv=0 fin=480e6 dvdd=0
Vdd vdd 0 {vdd + dvdd}

* bias from the real generator
Vvc vc 0 {vcv}
Iref ibias 0 10u
* range code 2, the nominal bias
Vrng0 rng0 vdd 0
Vrng1 rng1 vdd 0
Vrng2 rng2 0 0
Xbias vc ibias 0 rng0 rng1 rng2 vbn vbp vdd 0 biasgen

* band level
Vauxsrc auxsrc 0 {auxv}
Xauxbuf auxsrc 0 0 vdd vdd aux sky130_fd_sc_hd__buf_2

* differential drive
Vck ck 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/fin-50p} {1/fin})
Xckb ck 0 0 vdd vdd ckb sky130_fd_sc_hd__clkbuf_4
Xckn ckb 0 0 vdd vdd ckbn sky130_fd_sc_hd__inv_2
Xpre ckb ckbn ap an vbp vbn aux vdd 0 dcell

* driver cell, cell under test, load cell
Xa ap an c1p c1n vbp vbn aux vdd 0 dcell
Xdut c1p c1n c2p c2n vbp vbn aux vdd 0 dcell
Xb c2p c2n c3p c3n vbp vbn aux vdd 0 dcell

* tap loads on both sides of the cell under test
Xm1 c1p c1n c1p c1n 0 vdd m1p m1n vdd 0 pmux
Xm2 c2p c2n c2p c2n 0 vdd m2p m2n vdd 0 pmux
Xm3 c3p c3n c3p c3n 0 vdd m3p m3n vdd 0 pmux
Xt1 c1p c1n t1 vdd 0 d2s
Xt2 c2p c2n t2 vdd 0 d2s
Xt3 c3p c3n t3 vdd 0 d2s
Xl1 t1 0 0 vdd vdd t1b sky130_fd_sc_hd__inv_1
Xl2 t2 0 0 vdd vdd t2b sky130_fd_sc_hd__inv_1
Xl3 t3 0 0 vdd vdd t3b sky130_fd_sc_hd__inv_1

.options method=trap
.control
set num_threads=1

foreach ax 0 1
  if $ax = 1
    alterparam auxv = 1.8
    set band = t
  else
    alterparam auxv = 0
    set band = t2
  end
  foreach vcx 0.3 0.9 1.4
    alterparam vcv = $vcx
    alterparam dvdd = 0
    reset
    tran 10p 16n 0 10p
    let x1 = v(c1p) - v(c1n)
    let x2 = v(c2p) - v(c2n)
    let ta = -1
    let tb = -1
    let tc = -1
    let td = -1
    meas tran ta when x1=0 rise=5
    meas tran tb when x2=0 rise=5
    meas tran tc when x1=0 fall=5
    meas tran td when x2=0 fall=5
    if $vcx = 0.3
      set label = {$band}_vc0p3
    end
    if $vcx = 0.9
      set label = {$band}_vc0p9
    end
    if $vcx = 1.4
      set label = {$band}_vc1p4
    end
    if ta > 0 & tb > 0 & tc > 0 & td > 0
      let rise_ps = (tb - ta) * 1e12
      let fall_ps = (td - tc) * 1e12
      echo rise_{$label}_ps = $&rise_ps
      echo fall_{$label}_ps = $&fall_ps
    else
      echo dcell: no edge at $label
    end

    * supply sensitivity at mid range
    if $vcx = 0.9
      let both0 = (tb - ta + td - tc) / 2
      set both0v = "$&both0"
      alterparam dvdd = 0.01
      reset
      tran 10p 16n 0 10p
      let x1 = v(c1p) - v(c1n)
      let x2 = v(c2p) - v(c2n)
      let ta = -1
      let tb = -1
      let tc = -1
      let td = -1
      meas tran ta when x1=0 rise=5
      meas tran tb when x2=0 rise=5
      meas tran tc when x1=0 fall=5
      meas tran td when x2=0 fall=5
      if ta > 0 & tb > 0 & tc > 0 & td > 0
        let sens = ((tb - ta + td - tc) / 2 - $both0v) * 1e12
        echo supply_{$band}_ps_per_10mv = $&sens
      else
        echo dcell: no edge at $label with vdd raised
      end
    end
  end
end
.endc
.end
