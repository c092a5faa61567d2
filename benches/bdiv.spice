quorum-taps bdiv testbench

.include ../circuits/bdiv.spice

Vdd vdd 0 {vdd}

* 800 MHz and 1 GHz clocks, gated off from 10.6 to 40 ns while rst is released at 20 ns
Vck8 ck8 0 pulse(0 {vdd} 0 50p 50p 575p 1250p)
Vck10 ck10 0 pulse(0 {vdd} 0 50p 50p 450p 1000p)
Ven8 en8 0 pwl(0 {vdd} 10.6n {vdd} 10.65n 0 39.9n 0 39.95n {vdd})
Ven10 en10 0 pwl(0 {vdd} 10.6n {vdd} 10.65n 0 39.7n 0 39.75n {vdd})
Vrst rsti 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
Vband bandi 0 {vdd}
Vbyp bypi 0 0

Xg8 ck8 en8 0 0 vdd vdd ckg8 sky130_fd_sc_hd__and2_1
Xg10 ck10 en10 0 0 vdd vdd ckg10 sky130_fd_sc_hd__and2_1
Xcb8d ckg8 0 0 vdd vdd clk8d sky130_fd_sc_hd__clkbuf_4
Xcb8b ckg8 0 0 vdd vdd clk8b sky130_fd_sc_hd__clkbuf_4
Xcb10d ckg10 0 0 vdd vdd clk10d sky130_fd_sc_hd__clkbuf_4
Xcb10b ckg10 0 0 vdd vdd clk10b sky130_fd_sc_hd__clkbuf_4
Xrb rsti 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xbd bandi 0 0 vdd vdd band sky130_fd_sc_hd__buf_2
Xbb bypi 0 0 vdd vdd bandl sky130_fd_sc_hd__buf_2

* supply of the 800 MHz divider measured on its own
Vm8d vdd vdd8d 0
X8d clk8d rst vdd band y8d vdd8d 0 bdiv
X8b clk8b rst vdd bandl y8b vdd 0 bdiv
X10d clk10d rst vdd band y10d vdd 0 bdiv
X10b clk10b rst vdd bandl y10b vdd 0 bdiv

* detector input (two TSPC clock inputs and one kit flop clock pin, about 11 fF) plus wire
Cl8d y8d 0 13f
Cl8b y8b 0 13f
Cl10d y10d 0 13f
Cl10b y10b 0 13f

.options method=trap
.tran 1p 62n 0 10p

.control
set num_threads=1
save vdd rst clk8d clk8b clk10d clk10b y8d y8b y10d y10b i(Vm8d)
run

let half = 0.5*v(vdd)[1]
let low = 0.1*v(vdd)[1]
let high = 0.9*v(vdd)[1]
let np = length(time)

* full-swing edge counts after the clock restarts at 40 ns
let win = time gt 40.5n
let first_ok = 1
foreach c 8d 8b 10d 10b
  let hi = (v(y$c) gt high) * win
  let lo = (v(y$c) lt low) * win
  let ck = (v(clk$c) gt half) * win
  let y_rises = mean(hi[1,np-1] * (1 - hi[0,np-2])) * (np - 1)
  let y_falls = mean(lo[1,np-1] * (1 - lo[0,np-2])) * (np - 1)
  let clk_rises = mean(ck[1,np-1] * (1 - ck[0,np-2])) * (np - 1)
  let rises_$c = y_rises
  let falls_$c = y_falls
  let clocks_$c = clk_rises

* held low in reset with the clock running, then the first clock edge after release
  meas tran y_reset max v(y$c) from=2n to=10n
  let t_ck = -1
  let t_y = -1
  meas tran t_ck when v(clk$c)=$&half rise=1 from=39n to=62n
  meas tran t_y when v(y$c)=$&half rise=1 from=20n to=62n
  if t_ck lt 0 or t_y lt 0
    let first_ok = 0
  else
    let d_first = t_y - t_ck
    if y_reset gt low or d_first lt 0 or d_first gt 450p
      let first_ok = 0
    end
  end
end

let div_ok = (abs(2*rises_8d - clocks_8d) le 1) * (abs(falls_8d - rises_8d) le 1) * (rises_8d gt 5)
let bypass_ok = (rises_8b eq clocks_8b) * (abs(falls_8b - rises_8b) le 1) * (rises_8b gt 5)
let div_1ghz_ok = (abs(2*rises_10d - clocks_10d) le 1) * (abs(falls_10d - rises_10d) le 1) * (rises_10d gt 5)
let bypass_1ghz_ok = (rises_10b eq clocks_10b) * (abs(falls_10b - rises_10b) le 1) * (rises_10b gt 5)
let first_edge_ok = first_ok
print div_ok bypass_ok div_1ghz_ok bypass_1ghz_ok first_edge_ok

* clock to output, rising, late in the run
let t_y = -1
let t_ck = -1
meas tran t_y when v(y8d)=$&half rise=7 from=40n to=62n
if t_y gt 0
  meas tran t_ck when v(clk8d)=$&half rise=last from=40n to=$&t_y
end
if t_y gt 0 and t_ck gt 0
  let delay_div_ps = (t_y - t_ck)*1e12
  print delay_div_ps
end
let t_y = -1
let t_ck = -1
meas tran t_y when v(y8b)=$&half rise=14 from=40n to=62n
if t_y gt 0
  meas tran t_ck when v(clk8b)=$&half rise=last from=40n to=$&t_y
end
if t_y gt 0 and t_ck gt 0
  let delay_bypass_ps = (t_y - t_ck)*1e12
  print delay_bypass_ps
end

* divider supply at 800 MHz
meas tran i_avg avg i(Vm8d) from=45n to=62n
let power_uw = i_avg*v(vdd)[1]*1e6
print power_uw
.endc

.end
