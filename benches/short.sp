DAERC short case, 1 MHz, Q 25, R_m 400 kOhm, N = 16, whole circuit
.param tmode=0 qen=0 nsel=0 div=50 exc_len=1 settle_len=2 cint=1
* maximum step from the convergence run, whole-circuit failure notes
.param max_step=1n
.include benches/whole.inc

* resonator, L and C as the reference case, R_m for Q = 25
.param lm=1.59 cm=15.9f rm=400k
Rm res_p rm_l {rm}
Lm rm_l lm_c {lm}
Cm lm_c res_n {cm}
Cp res_p res_n 3.2p

* No initial condition: 32 drive periods of excitation are four time constants
* (tau = 2Q/omega = 8 us at Q = 25), so each release starts within 2 % of steady state.

Vstart start_src 0 PWL(0 0 2u 0 2.002u {vdd} 2.2u {vdd} 2.202u 0)
Rstart start_src start 1k
Rtest test 0 1k

.control
set num_threads=1
save comp vout vmid phi1d done err
+ m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+ mf15 mf14 mf13 mf12 mf11 mf10 mf9 mf8 mf7 mf6 mf5 mf4 mf3 mf2 mf1 mf0
+ n1_9 n1_8 n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0
+ n2_9 n2_8 n2_7 n2_6 n2_5 n2_4 n2_3 n2_2 n2_1 n2_0
* The run ends 200 ns after DONE and is read 100 ns after it, once ERR and the counts have
* settled and inside the record; 230 us is a bound.
stop when v(done) > 0.9
tran 10n 230u 0 $&max_step_run
let t_after = time[length(time) - 1] + 200n
delete all
stop when time > $&t_after
resume

let ok = 1
let half = 0.9
let tend = t_after - 100n

let t_done = -1
meas tran t_done WHEN v(done)=half RISE=1
let err_v = -1
meas tran err_v FIND v(err) AT=tend
if t_done < 0 or err_v < 0
  let ok = 0
end

* series resonance, taken before the count script replaces the current circuit
let period_s = 2 * pi * sqrt(@lm[inductance] * @cm[capacitance])

* counts from the output bits
let t_read = tend
source $ROOT/benches/read_counts.ctl

* comparator edges over 16 rising and 16 falling periods, each window from the clock edge on
* which the sequencer starts its counts. PHI1D falls on clock edge k0 (clock rising edges at
* 25.5 ns + k 20 ns), and the first edge counted is the first one that the synchroniser samples
* on edge k0 + 100 or later, so it must reach d_comp, 0.1 ns behind COMP, after edge k0 + 99.
* The core sleeps from DONE on, so no window may reach past the sequencer's.
let t_rel = -1
meas tran t_rel WHEN v(phi1d)=half FALL=2
if t_rel < 0
  let ok = 0
end
let clock_edge = floor((t_rel - 5.5n) / 20n)
let t_from = 5.5n + (clock_edge + 99) * 20n - 0.1n
let r0 = -1
let r16 = -1
let f0 = -1
let f16 = -1
if ok > 0
  meas tran r0 WHEN v(comp)=half RISE=1 TD=$&t_from
  meas tran r16 WHEN v(comp)=half RISE=17 TD=$&t_from
  meas tran f0 WHEN v(comp)=half FALL=1 TD=$&t_from
  meas tran f16 WHEN v(comp)=half FALL=17 TD=$&t_from
  if r0 < 0 or r16 < 0 or f0 < 0 or f16 < 0
    let ok = 0
  end
end

if ok > 0 and err_v < half and m_sum > 0 and mf_sum > 0
  let period = ((r16 - r0) + (f16 - f0)) / 32
  let period_error = (period / period_s - 1) * 1e6
  let rise_error = ((r16 - r0) / 16 / period_s - 1) * 1e6
  let fall_error = ((f16 - f0) / 16 / period_s - 1) * 1e6
  let edges_clocks = ((r16 - r0) + (f16 - f0)) / 20n
  * M and MF each span 16 periods, so the mean of the two is compared
  let count_error = ((m_sum + mf_sum) - edges_clocks) / 2
  let vout_rel = -1
  meas tran vout_rel FIND v(vout) AT=$&t_rel
  let vmid_rel = -1
  meas tran vmid_rel FIND v(vmid) AT=$&t_rel
  let level_mv = (vout_rel - vmid_rel) * 1000
  echo "period_error_ppm = $&period_error"
  echo "rise_period_error_ppm = $&rise_error"
  echo "fall_period_error_ppm = $&fall_error"
  echo "count_error = $&count_error"
  echo "m_count = $&m_sum"
  echo "mf_count = $&mf_sum"
  echo "release_level_mv = $&level_mv"
else
  echo "error: the measurement did not complete (ok $&ok, err $&err_v, m $&m_sum, mf $&mf_sum)"
end
rusage time
.endc
.end
