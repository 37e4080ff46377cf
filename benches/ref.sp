DAERC reference case, 1 MHz, Q 100, R_m 100 kOhm, N = 64, whole circuit
.param tmode=0 qen=0 nsel=1 div=50 exc_len=1 settle_len=4 cint=2
* maximum step from the convergence run, whole-circuit failure notes
.param max_step=2n
.include benches/whole.inc

* resonator, series resonance 1/(2 pi sqrt(Lm Cm)) = 1.000974 MHz, which the control block takes from Lm and Cm
.param lm=1.59 cm=15.9f rm=100k
Rm res_p rm_l {rm}
Lm rm_l lm_c {lm}
Cm lm_c res_n {cm}
Cp res_p res_n 3.2p

Vstart start_src 0 PWL(0 0 2u 0 2.002u {vdd} 2.2u {vdd} 2.202u 0)
Rstart start_src start 1k
Rtest test 0 1k

.control
set num_threads=1
save comp vout vmid res_n phi1d done err busy vdda#branch
+ m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+ mf15 mf14 mf13 mf12 mf11 mf10 mf9 mf8 mf7 mf6 mf5 mf4 mf3 mf2 mf1 mf0
+ n1_9 n1_8 n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0
+ n2_9 n2_8 n2_7 n2_6 n2_5 n2_4 n2_3 n2_2 n2_1 n2_0
* The run ends 200 ns after DONE and is read 100 ns after it, once ERR and the counts have
* settled and inside the record; 600 us is a bound.
stop when v(done) > 0.9
tran 10n 600u 0 $&max_step_run
let t_after = time[length(time) - 1] + 200n
delete all
stop when time > $&t_after
resume

let ok = 1
let half = 0.9
let tend = t_after - 100n

* end of the measurement
let t_done = -1
meas tran t_done WHEN v(done)=half RISE=1
let err_v = -1
meas tran err_v FIND v(err) AT=tend
if t_done < 0 or err_v < 0
  let ok = 0
end

* series resonance, taken before the count script replaces the current circuit
let f_s = 1 / (2 * pi * sqrt(@lm[inductance] * @cm[capacitance]))

* counts from the output bits
let t_read = tend
source $ROOT/benches/read_counts.ctl

* ring-down at the frequency release, the second fall of phi1d
let t_rel = -1
meas tran t_rel WHEN v(phi1d)=half FALL=2
if t_rel < 0
  let ok = 0
end

if ok > 0
  let t_a = t_rel + 0.5u
  let t_b = t_rel + 1.5u
  let vout_pp = -1
  meas tran vout_pp PP v(vout) FROM=t_a TO=t_b
  let vout_rel = -1
  meas tran vout_rel FIND v(vout) AT=t_rel
  let vmid_rel = -1
  meas tran vmid_rel FIND v(vmid) AT=t_rel
  let i_avg = 0
  meas tran i_avg AVG vdda#branch FROM=2u TO=t_done
  let t_count = t_rel + 2u
  let i_int = 0
  meas tran i_int AVG vdda#branch FROM=t_count TO=t_done
  if vout_pp < 0 or vout_rel < 0 or vmid_rel < 0 or i_avg = 0 or i_int = 0
    let ok = 0
  end
end

if ok > 0 and err_v < half and m_sum > 0 and mf_sum > 0
  let f_meas = 50e6 * 2 * 64 / (m_sum + mf_sum)
  let f_error = (f_meas / f_s - 1) * 1e6
  let supply = -i_avg * 1e6
  let integrating = -i_int * 1e6
  let amp_mv = vout_pp / 2 * 1000
  let level_mv = (vout_rel - vmid_rel) * 1000
  let done_us = t_done * 1e6
  echo "f_error_ppm = $&f_error"
  echo "supply_ua = $&supply"
  echo "integrating_ua = $&integrating"
  echo "m_count = $&m_sum"
  echo "mf_count = $&mf_sum"
  echo "release_amplitude_mv = $&amp_mv"
  echo "release_level_mv = $&level_mv"
  echo "done_us = $&done_us"
else
  echo "error: the measurement did not complete (ok $&ok, err $&err_v, m $&m_sum, mf $&mf_sum)"
end
rusage time
.endc
.end
