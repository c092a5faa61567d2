clkin bench: duty distortion, skew, first pulse after enable and power
.include ../circuits/clkin.spice

.param period=1.25n
.param t_enable=3n

Vdd vdd 0 {vdd}
Vss vss 0 0

* dut supply, split off for the power figure
Vdut vdd vdd_dut 0

* input clock and enable through kit cells
Vclk_src clk_src 0 pulse(0 {vdd} 0.5n 60p 60p {period/2-60p} {period})
Xclk_drv clk_src vss vss vdd vdd clk_in sky130_fd_sc_hd__clkbuf_4
Ven_src en_src 0 pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})
Xen_drv en_src vss vss vdd vdd clk_en sky130_fd_sc_hd__buf_2

Xdut clk_in clk_en inp inn vdd_dut vss clkin

* delay cell input pair
Cdcell_p inp 0 4f
Cdcell_n inn 0 4f
* wire load
Cwinp inp 0 2f
* wire load
Cwinn inn 0 2f

.options method=trap
.control
set num_threads=1
let bad = 0
let duty = vector(2)
let skews = vector(8)
let power = 0

* steady clock at 800 and 400 MHz
foreach p 1.25e-9 2.5e-9
  alterparam period = $p
  alterparam t_enable = 3e-9
  reset
  tran 1p 30n 0 5p
  meas tran vsup find v(vdd) at=1n
  let half = vsup / 2
  let d = v(inp) - v(inn)

  let c_r = -1
  let c_f = -1
  let d_r = -1
  let d_f = -1
  let p_r = -1
  let p_f = -1
  let n_r = -1
  let n_f = -1
  meas tran c_r when v(clk_in)=$&half rise=1 td=15n
  meas tran c_f when v(clk_in)=$&half fall=1 td=15n
  let w_r = c_r - 10e-12
  let w_f = c_f - 10e-12
  meas tran d_r when d=0 rise=1 td=$&w_r
  meas tran d_f when d=0 fall=1 td=$&w_f
  meas tran p_r when v(inp)=$&half rise=1 td=$&w_r
  meas tran n_f when v(inn)=$&half fall=1 td=$&w_r
  meas tran p_f when v(inp)=$&half fall=1 td=$&w_f
  meas tran n_r when v(inn)=$&half rise=1 td=$&w_f
  if c_r <= 0 or c_f <= 0 or d_r <= 0 or d_f <= 0 or p_r <= 0 or p_f <= 0 or n_r <= 0 or n_f <= 0
    echo "error: crossing measure failed at period $p"
    let bad = 1
  end

  * high time at the input against the differential output
  let high_in = c_f - c_r
  if high_in < 0
    let high_in = high_in + $p
  end
  let high_out = d_f - d_r
  if high_out < 0
    let high_out = high_out + $p
  end
  let index = 0
  if $p > 2e-9
    let index = 1
  end
  let duty[index] = 1e12 * abs(high_out - high_in)
  let skews[4 * index] = 1e12 * abs(p_r - d_r)
  let skews[4 * index + 1] = 1e12 * abs(n_f - d_r)
  let skews[4 * index + 2] = 1e12 * abs(p_f - d_f)
  let skews[4 * index + 3] = 1e12 * abs(n_r - d_f)

  if index = 0
    let iavg = 1
    meas tran iavg avg i(vdut) from=15n to=25n
    if iavg >= 1
      echo "error: supply current measure failed"
      let bad = 1
    end
    let power = iavg * vsup * 1e6
  end
  destroy all
end

* enable raised at eight phases of an 800 MHz input
let first_errors = vector(8)
alterparam period = 1.25e-9
foreach k 0 1 2 3 4 5 6 7
  let t_on = 4.6e-9 + $k * 1.25e-9 / 8
  alterparam t_enable = $&t_on
  reset
  tran 1p 14n 0 5p
  let d = v(inp) - v(inn)
  let r1 = -1
  let f1 = -1
  let r4 = -1
  let f4 = -1
  meas tran r1 when d=0 rise=1 td=4n
  meas tran f1 when d=0 fall=1 td=4n
  meas tran r4 when d=0 rise=4 td=4n
  meas tran f4 when d=0 fall=4 td=4n
  if r1 > 0 and f1 > r1 and r4 > 0 and f4 > r4
    let first_errors[$k] = 1e12 * abs((f1 - r1) - (f4 - r4))
  else
    echo "error: first pulse not found with enable at phase $k"
    let first_errors[$k] = 1e6
  end
  destroy all
end

if bad = 0
  let duty_distortion = vecmax(duty)
  let skew = vecmax(skews)
  let first_pulse_error = vecmax(first_errors)
  let duty_800 = duty[0]
  let duty_400 = duty[1]
  echo "duty_800_ps = $&duty_800"
  echo "duty_400_ps = $&duty_400"
  echo "duty_distortion_ps = $&duty_distortion"
  echo "skew_ps = $&skew"
  echo "first_pulse_error_ps = $&first_pulse_error"
  echo "power_uw = $&power"
end
.endc
.end
