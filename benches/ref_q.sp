DAERC reference case with Q at its datasheet pins, 1 MHz, Q 100, R_m 100 kOhm, N = 64, whole circuit
.param tmode=0 qen=1 nsel=1 div=50 exc_len=3 settle_len=4 cint=2
* the reference deck's step; at 4 ns d_cosim falls out of step (whole-circuit failure notes)
.param max_step=2n
.include benches/whole.inc

* resonator, series resonance 1/(2 pi sqrt(Lm Cm)) = 1.000974 MHz and Q = sqrt(Lm/Cm)/Rm = 100
.param lm=1.59 cm=15.9f rm=100k
Rm res_p rm_l {rm}
Lm rm_l lm_c {lm}
Cm lm_c res_n {cm}
Cp res_p res_n 3.2p

Vstart start_src 0 PWL(0 0 2u 0 2.002u {vdd} 2.2u {vdd} 2.202u 0)
Rstart start_src start 1k
Rtest test 0 1k

* wake, then prime, frequency and two Q steps, 20 us over as a bound; the run stops at DONE
.csparam tstop = {2u + 20u + 4*(16*pow(2, exc_len) + 16*pow(2, settle_len) + 2)*div*20n + 20u}

.control
set num_threads=1
save done err qv vout comp vmid
+ m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+ mf15 mf14 mf13 mf12 mf11 mf10 mf9 mf8 mf7 mf6 mf5 mf4 mf3 mf2 mf1 mf0
+ n1_9 n1_8 n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0
+ n2_9 n2_8 n2_7 n2_6 n2_5 n2_4 n2_3 n2_2 n2_1 n2_0
stop when v(done) > 0.9
tran 10n $&tstop 0 $&max_step_run
let t_after = time[length(time) - 1] + 200n
delete all
stop when time > $&t_after
resume

let ok = 1
let half = 0.9
let t_read = t_after - 100n
let err_v = -1
let qv_v = -1
meas tran err_v FIND v(err) AT=$&t_read
meas tran qv_v FIND v(qv) AT=$&t_read

* resonator's own f and Q, read before the count script replaces the current circuit
let f_s = 1 / (2 * pi * sqrt(@lm[inductance] * @cm[capacitance]))
let q_s = 2 * pi * f_s * @lm[inductance] / @rm[resistance]
source $ROOT/benches/read_counts.ctl

* Q = pi (N1 - N2) / ln 4, valid with QV high and N2 of 2 or more
if ok > 0 and err_v >= 0 and err_v < half and qv_v > half and m_sum > 0 and mf_sum > 0 and n2_sum > 1 and n1_sum >= n2_sum
  let f_meas = 50e6 * 2 * 64 / (m_sum + mf_sum)
  let f_error = (f_meas / f_s - 1) * 1e6
  let q_meas = pi * (n1_sum - n2_sum) / ln(4)
  let q_error = (q_meas / q_s - 1) * 100
  echo "f_error_ppm = $&f_error"
  echo "q_error_pct = $&q_error"
  echo "n1_count = $&n1_sum"
  echo "n2_count = $&n2_sum"
else
  echo "error: no valid Q (ok $&ok, err $&err_v, qv $&qv_v, n1 $&n1_sum, n2 $&n2_sum)"
end
rusage time
.endc
.end
