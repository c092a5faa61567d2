quorum-taps pfd testbench

.include ../circuits/pfd.spice

Vdd vdd 0 {vdd}

* ref every 2.5 ns from 7.5 ns, fed edge k paired with ref edge k
* comparisons: 7.5 and 10 aligned, 12.5 ref leads 200 ps, 15 fed leads 200 ps,
* 17.5 ref leads 40 ps, 20 ref leads 80 ps, 22.5 fed leads 40 ps, 25 fed leads 80 ps,
* 27.5 aligned, 30 fed missing, 32.5 aligned
Vref refi 0 pulse(0 {vdd} 7.5n 50p 50p 1.2n 2.5n)
Vfed fedi 0 pwl(0 0 7500p 0 7550p {vdd} 8750p {vdd} 8800p 0 10000p 0 10050p {vdd} 11250p {vdd}
+ 11300p 0 12700p 0 12750p {vdd} 13950p {vdd} 14000p 0 14800p 0 14850p {vdd} 16050p {vdd} 16100p 0
+ 17540p 0 17590p {vdd} 18790p {vdd} 18840p 0 20080p 0 20130p {vdd} 21330p {vdd} 21380p 0
+ 22460p 0 22510p {vdd} 23710p {vdd} 23760p 0 24920p 0 24970p {vdd} 26170p {vdd} 26220p 0
+ 27500p 0 27550p {vdd} 28750p {vdd} 28800p 0 32500p 0 32550p {vdd} 33750p {vdd} 33800p 0)
Vrun runi 0 pwl(0 0 2n 0 2.05n {vdd} 34n {vdd} 34.05n 0)

Xrefbuf refi 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
Xfedbuf fedi 0 0 vdd vdd fed sky130_fd_sc_hd__clkbuf_4
Xrunbuf runi 0 0 vdd vdd run sky130_fd_sc_hd__buf_2

Vm vdd vddp 0
Xdut ref fed run up upb dn dnb up_wide dn_wide slip vddp 0 pfd

* pump switches at the pump's sizes, 40 uA units, both branches held at mid-range vc
* The switch gates see their own Miller charge this way, which a plain capacitor misses.
Vvc vc 0 0.9
Ipb pbias 0 40u
XLPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XLPU su pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XLSU1 vc upb su vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XLSU2 vc up su vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
Inb vdd nbias 40u
XLNB nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XLNU sd nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XLSD1 vc dn sd 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
XLSD2 vc dnb sd 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9

* wires to the pump
Cup up 0 2f
Cupb upb 0 2f
Cdn dn 0 2f
Cdnb dnb 0 2f

* flag receivers
Xrxu 0 up_wide 0 0 vdd vdd rxu sky130_fd_sc_hd__dfxtp_1
Xrxd 0 dn_wide 0 0 vdd vdd rxd sky130_fd_sc_hd__dfxtp_1
Xrxs 0 slip 0 0 vdd vdd rxs sky130_fd_sc_hd__dfxtp_1

.options method=trap
.tran 1p 35n 0 4p

.control
set num_threads=1
save vdd ref fed run up upb dn dnb up_wide dn_wide slip xdut.rst i(Vm)
run

let half = 0.5*v(vdd)[1]
let low = 0.1*v(vdd)[1]
let high = 0.9*v(vdd)[1]
let bad = 0

* aligned edges at 10 ns, dead time from the later input edge until the reset net is below 10%
let t_ur = -1
let t_uf = -1
let t_dr = -1
let t_df = -1
let t_ubr = -1
let t_ubf = -1
let t_dbr = -1
let t_dbf = -1
let t_rc = -1
let t_ri = -1
let t_fi = -1
meas tran t_ri when v(ref)=$&half rise=1 from=9.8n to=11.5n
meas tran t_fi when v(fed)=$&half rise=1 from=9.8n to=11.5n
meas tran t_ur when v(up)=$&half rise=1 from=9.8n to=11.5n
meas tran t_uf when v(up)=$&half fall=1 from=9.8n to=11.5n
meas tran t_dr when v(dn)=$&half rise=1 from=9.8n to=11.5n
meas tran t_df when v(dn)=$&half fall=1 from=9.8n to=11.5n
meas tran t_ubf when v(upb)=$&half fall=1 from=9.8n to=11.5n
meas tran t_ubr when v(upb)=$&half rise=1 from=9.8n to=11.5n
meas tran t_dbf when v(dnb)=$&half fall=1 from=9.8n to=11.5n
meas tran t_dbr when v(dnb)=$&half rise=1 from=9.8n to=11.5n
meas tran t_rc when v(xdut.rst)=$&low fall=1 from=9.8n to=11.5n
if t_ur lt 0 or t_uf lt 0 or t_dr lt 0 or t_df lt 0 or t_ubr lt 0 or t_ubf lt 0 or t_dbr lt 0 or t_dbf lt 0 or t_rc lt 0 or t_ri lt 0 or t_fi lt 0
  let bad = bad + 1
  echo "aligned comparison: an edge is missing"
else
  let later = t_ur
  if t_dr gt t_ur
    let later = t_dr
  end
  let first_fall = t_uf
  if t_df lt t_uf
    let first_fall = t_df
  end
  let reset_pulse_ps = (first_fall - later)*1e12
  let later_in = t_ri
  if t_fi gt t_ri
    let later_in = t_fi
  end
  let dead_time_ps = (t_rc - later_in)*1e12
  let up_dnb_rise_ps = (t_ur - t_dbf)*1e12
  let up_dnb_fall_ps = (t_uf - t_dbr)*1e12
  let dn_upb_rise_ps = (t_dr - t_ubf)*1e12
  let dn_upb_fall_ps = (t_df - t_ubr)*1e12
  * skews are magnitudes of the worse edge, and the signed edges are printed below
  let up_dnb_skew_ps = abs(up_dnb_rise_ps)
  if abs(up_dnb_fall_ps) gt abs(up_dnb_rise_ps)
    let up_dnb_skew_ps = abs(up_dnb_fall_ps)
  end
  let dn_upb_skew_ps = abs(dn_upb_rise_ps)
  if abs(dn_upb_fall_ps) gt abs(dn_upb_rise_ps)
    let dn_upb_skew_ps = abs(dn_upb_fall_ps)
  end
  let up_dn_skew_ps = (t_ur - t_dr)*1e12
  print reset_pulse_ps dead_time_ps up_dnb_skew_ps dn_upb_skew_ps
  print up_dnb_rise_ps up_dnb_fall_ps dn_upb_rise_ps dn_upb_fall_ps up_dn_skew_ps
end

* pulse widths at 200 ps
let t_a = -1
let t_b = -1
meas tran t_a when v(up)=$&half rise=1 from=12.3n to=14n
meas tran t_b when v(up)=$&half fall=1 from=12.3n to=14n
if t_a lt 0 or t_b lt 0
  let bad = bad + 1
else
  let up_width_lead200_ps = (t_b - t_a)*1e12
  print up_width_lead200_ps
end
let t_a = -1
let t_b = -1
meas tran t_a when v(dn)=$&half rise=1 from=14.6n to=16n
meas tran t_b when v(dn)=$&half fall=1 from=14.6n to=16n
if t_a lt 0 or t_b lt 0
  let bad = bad + 1
else
  let dn_width_lag200_ps = (t_b - t_a)*1e12
  print dn_width_lag200_ps
end

* window flags just before the next comparison
meas tran f_u40 find v(up_wide) at=19.9n
meas tran f_u80 find v(up_wide) at=22.4n
meas tran f_d40 find v(dn_wide) at=24.9n
meas tran f_d80 find v(dn_wide) at=27.4n
meas tran f_ua find v(up_wide) at=29.9n
meas tran f_da find v(dn_wide) at=29.9n
let up_wide_40 = f_u40 gt half
let up_wide_80 = f_u80 gt half
let dn_wide_40 = f_d40 gt half
let dn_wide_80 = f_d80 gt half
let wide_aligned = (f_ua gt half) + (f_da gt half)
print up_wide_80 up_wide_40 dn_wide_80 dn_wide_40 wide_aligned

* slip: set by the ref edge at 32.5 ns, cleared by run
meas tran s_before max v(slip) from=3n to=32.4n
meas tran s_set find v(slip) at=33.9n
meas tran s_clear find v(slip) at=34.9n
meas tran s_up find v(up) at=32.4n
let slip_test = (s_before lt low) * (s_set gt high) * (s_clear lt low) * (s_up gt high)
print slip_test

* detector supply over four comparisons at 2.5 ns
meas tran i_avg avg i(Vm) from=10n to=20n
let power_uw = i_avg*v(vdd)[1]*1e6
print power_uw

echo "measure_failures = $&bad"
.endc

.end
