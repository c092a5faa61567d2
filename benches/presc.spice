quorum-taps presc testbench

.include ../circuits/presc.spice

Vdd vdd 0 {vdd}

* 1.2 GHz input, rst released at 5 ns with the clock running
Vck cki 0 pulse(0 {vdd} 0 50p 50p 367p 833.33p)
Vrst rsti 0 pwl(0 {vdd} 5.02n {vdd} 5.07n 0)

Xcb cki 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Xrb rsti 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

Vm vdd vddp 0
Xdut clk rst y vddp 0 presc

* counter clock inputs
Xl1 y 0 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
Xl2 y 0 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1

.options method=trap
.tran 1p 45n 0 10p

.control
set num_threads=1
save vdd clk rst y i(Vm)
run

let half = 0.5*v(vdd)[1]
let low = 0.1*v(vdd)[1]
let high = 0.9*v(vdd)[1]
let np = length(time)

* full-swing edge counts after release
let win = time gt 5.5n
let hi = (v(y) gt high) * win
let lo = (v(y) lt low) * win
let ck = (v(clk) gt half) * win
let y_rises = mean(hi[1,np-1] * (1 - hi[0,np-2])) * (np - 1)
let y_falls = mean(lo[1,np-1] * (1 - lo[0,np-2])) * (np - 1)
let clk_rises = mean(ck[1,np-1] * (1 - ck[0,np-2])) * (np - 1)
print clk_rises y_rises y_falls

* output period against eight input periods
meas tran y_reset max v(y) from=1n to=5n
let t_y1 = -1
let t_y4 = -1
let t_c1 = -1
let t_c25 = -1
meas tran t_y1 when v(y)=$&half rise=1 from=5n to=45n
meas tran t_y4 when v(y)=$&half rise=4 from=5n to=45n
meas tran t_c1 when v(clk)=$&half rise=1 from=5.3n to=45n
meas tran t_c25 when v(clk)=$&half rise=25 from=5.3n to=45n
let presc_ok = 0
if t_y1 gt 0 and t_y4 gt 0 and t_c1 gt 0 and t_c25 gt 0
  let period_error_pct = ((t_y4 - t_y1)/(t_c25 - t_c1) - 1)*100
  let first_delay_ps = (t_y1 - t_c1)*1e12
  print period_error_pct first_delay_ps
  let presc_ok = (abs(period_error_pct) lt 1) * (abs(8*y_rises - clk_rises) le 8) * (abs(y_falls - y_rises) le 1) * (y_reset lt low) * (y_rises ge 4)
end
print presc_ok

meas tran i_avg avg i(Vm) from=10n to=43.33n
let power_uw = i_avg*v(vdd)[1]*1e6
print power_uw
.endc

.end
