DAERC sequencer smoke run through d_cosim and Icarus

* supplies and pins
Vdd vdd 0 {vdd}

Vclk clk_src 0 PULSE(0 {vdd} 5n 1n 1n 9n 20n)
Rclk clk_src clk 50
Cclk clk 0 5f

Vrst rst_src 0 PWL(0 0 100n 0 102n {vdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 5f

Vstart start_src 0 PWL(0 0 1.007u 0 1.009u {vdd} 1.207u {vdd} 1.209u 0)
Rstart start_src start 1k
Cstart start 0 5f

* comparator stand-in for this deck only, 1.0009 MHz, not locked to the clock
Vcomp comp_src 0 PULSE(0 {vdd} 333n 2n 2n 497.55n 999.1n)
Rcomp comp_src comp 1k
Ccomp comp 0 5f

* Inputs into the sequencer. EN = 1, DIV = 50 (000110010), EXC_LEN = SETTLE_LEN = 0,
* TMODE = QEN = NSEL = SCK = 0.
Aseq_in [clk rst_n vdd start 0 0 0
+ 0 0 0 vdd vdd 0 0 vdd 0
+ 0 0 0 0 0 0
+ 0 comp]
+ [d_clk d_rst_n d_en d_start d_tmode d_qen d_nsel
+ d_div8 d_div7 d_div6 d_div5 d_div4 d_div3 d_div2 d_div1 d_div0
+ d_exc2 d_exc1 d_exc0 d_settle2 d_settle1 d_settle0
+ d_sck d_comp] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* One input vector and one output vector, in the port order of the module.
Aseq [d_clk d_rst_n d_en d_start d_tmode d_qen d_nsel
+ d_div8 d_div7 d_div6 d_div5 d_div4 d_div3 d_div2 d_div1 d_div0
+ d_exc2 d_exc1 d_exc0 d_settle2 d_settle1 d_settle0
+ d_sck d_comp]
+ [d_phi1 d_phi1d d_phi2 d_phiaz d_phiaz2 d_tap1 d_tap0 d_drv d_aon d_hold
+ d_busy d_ready d_done d_err d_qv
+ d_m15 d_m14 d_m13 d_m12 d_m11 d_m10 d_m9 d_m8 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0
+ d_mf15 d_mf14 d_mf13 d_mf12 d_mf11 d_mf10 d_mf9 d_mf8 d_mf7 d_mf6 d_mf5 d_mf4 d_mf3 d_mf2 d_mf1 d_mf0
+ d_n1_9 d_n1_8 d_n1_7 d_n1_6 d_n1_5 d_n1_4 d_n1_3 d_n1_2 d_n1_1 d_n1_0
+ d_n2_9 d_n2_8 d_n2_7 d_n2_6 d_n2_5 d_n2_4 d_n2_3 d_n2_2 d_n2_1 d_n2_0
+ d_sdo] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/daerc_sequencer.vvp"]

* outputs back to analog
Aseq_out [d_phi1 d_phi1d d_phi2 d_phiaz d_phiaz2 d_tap1 d_tap0 d_drv d_aon d_hold
+ d_busy d_ready d_done d_err d_qv
+ d_m15 d_m14 d_m13 d_m12 d_m11 d_m10 d_m9 d_m8 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0
+ d_mf15 d_mf14 d_mf13 d_mf12 d_mf11 d_mf10 d_mf9 d_mf8 d_mf7 d_mf6 d_mf5 d_mf4 d_mf3 d_mf2 d_mf1 d_mf0
+ d_n1_9 d_n1_8 d_n1_7 d_n1_6 d_n1_5 d_n1_4 d_n1_3 d_n1_2 d_n1_1 d_n1_0
+ d_n2_9 d_n2_8 d_n2_7 d_n2_6 d_n2_5 d_n2_4 d_n2_3 d_n2_2 d_n2_1 d_n2_0
+ d_sdo]
+ [phi1_drv phi1d_drv phi2_drv phiaz_drv phiaz2_drv tap1 tap0 drv aon_drv hold_drv
+ busy ready done err qv
+ m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+ mf15 mf14 mf13 mf12 mf11 mf10 mf9 mf8 mf7 mf6 mf5 mf4 mf3 mf2 mf1 mf0
+ n1_9 n1_8 n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0
+ n2_9 n2_8 n2_7 n2_6 n2_5 n2_4 n2_3 n2_2 n2_1 n2_0
+ sdo] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.5n t_fall=0.5n

* phase lines: output driver and the switch gates they reach
Rphi1 phi1_drv phi1 200
Cphi1 phi1 0 50f
Rphi1d phi1d_drv phi1d 200
Cphi1d phi1d 0 50f
Rphi2 phi2_drv phi2 200
Cphi2 phi2 0 50f
Rphiaz phiaz_drv phiaz 200
Cphiaz phiaz 0 20f
Rphiaz2 phiaz2_drv phiaz2 200
Cphiaz2 phiaz2 0 20f
Raon aon_drv aon 200
Caon aon 0 10f
Rhold hold_drv hold 200
Chold hold 0 10f

.control
set num_threads=1
save phi1 phi1d phi2 phiaz phiaz2 drv aon hold busy done err vdd
+ m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+ mf15 mf14 mf13 mf12 mf11 mf10 mf9 mf8 mf7 mf6 mf5 mf4 mf3 mf2 mf1 mf0
tran 2n 200u

* every meas starts from -1, so a failed one is caught below
let ok = 1
let vsup = -1
meas tran vsup FIND v(vdd) AT=199u
if vsup lt 1
  let ok = 0
end
let half = vsup / 2

let m_sum = 0
let mf_sum = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = -1
  meas tran level FIND v(m$bit) AT=199u
  if level lt 0
    let ok = 0
  end
  if level gt half
    let m_sum = m_sum + weight
  end
  let level = -1
  meas tran level FIND v(mf$bit) AT=199u
  if level lt 0
    let ok = 0
  end
  if level gt half
    let mf_sum = mf_sum + weight
  end
  let weight = weight * 2
end

let done_v = -1
let err_v = -1
meas tran done_v FIND v(done) AT=199u
meas tran err_v FIND v(err) AT=199u

let t_phi1_rise = -1
let t_phi1_fall = -1
let t_phi1d_fall = -1
let t_az_rise = -1
let t_az_fall = -1
let t_az2_fall = -1
let t_done = -1
let t_aon_rise = -1
let t_aon_fall = -1
let t_hold_rise = -1
let t_hold_fall = -1
meas tran t_phi1_rise WHEN v(phi1)=half RISE=1
meas tran t_phi1_fall WHEN v(phi1)=half FALL=1
meas tran t_phi1d_fall WHEN v(phi1d)=half FALL=1
meas tran t_az_rise WHEN v(phiaz)=half RISE=1
meas tran t_az_fall WHEN v(phiaz)=half FALL=1
meas tran t_az2_fall WHEN v(phiaz2)=half FALL=1
meas tran t_done WHEN v(done)=half RISE=1
meas tran t_aon_rise WHEN v(aon)=half RISE=1
meas tran t_aon_fall WHEN v(aon)=half FALL=1
meas tran t_hold_rise WHEN v(hold)=half RISE=1
meas tran t_hold_fall WHEN v(hold)=half FALL=1

if done_v lt 0 or err_v lt 0 or t_phi1_rise lt 0 or t_phi1_fall lt 0 or t_phi1d_fall lt 0
  let ok = 0
end
if t_az_rise lt 0 or t_az_fall lt 0 or t_az2_fall lt 0 or t_done lt 0
  let ok = 0
end
if t_aon_rise lt 0 or t_aon_fall lt 0 or t_hold_rise lt 0 or t_hold_fall lt 0
  let ok = 0
end

if ok gt 0
  let done_flag = done_v gt half
  let err_flag = err_v gt half
  let phi1_periods = (t_phi1_fall - t_phi1_rise) / 1u
  let release_clocks = (t_phi1d_fall - t_phi1_fall) / 20n
  let phiaz_clocks = (t_az_fall - t_az_rise) / 20n
  let phiaz2_lag_clocks = (t_az2_fall - t_az_fall) / 20n
  let done_us = t_done / 1u
  let wake_clocks = (t_phi1_rise - t_aon_rise) / 20n
  let hold_to_phi1_clocks = (t_phi1_rise - t_hold_rise) / 20n
  let aon_after_done_ns = (t_aon_fall - t_done) / 1n
  let hold_after_done_ns = (t_hold_fall - t_done) / 1n
  echo "m_count = $&m_sum"
  echo "mf_count = $&mf_sum"
  echo "done_flag = $&done_flag"
  echo "err_flag = $&err_flag"
  echo "phi1_periods = $&phi1_periods"
  echo "release_clocks = $&release_clocks"
  echo "phiaz_clocks = $&phiaz_clocks"
  echo "phiaz2_lag_clocks = $&phiaz2_lag_clocks"
  echo "done_us = $&done_us"
  echo "wake_clocks = $&wake_clocks"
  echo "hold_to_phi1_clocks = $&hold_to_phi1_clocks"
  echo "aon_after_done_ns = $&aon_after_done_ns"
  echo "hold_after_done_ns = $&hold_after_done_ns"
else
  echo "error: a measurement failed, no figures"
end
rusage time
.endc
.end
