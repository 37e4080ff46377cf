DAERC one measurement of a resonator, whole circuit
.param tmode=0 qen=1 nsel=1 div=50 exc_len=3 settle_len=4 cint=2
* maximum step from the convergence run, whole-circuit failure notes
.param max_step=1n
.param lm=1.59 cm=15.9f rm=100k
.include benches/whole.inc

* resonator
Rm res_p rm_l {rm}
Lm rm_l lm_c {lm}
Cm lm_c res_n {cm}
Cp res_p res_n 3.2p

Vstart start_src 0 PWL(0 0 2u 0 2.002u {vdd} 2.2u {vdd} 2.202u 0)
Rstart start_src start 1k
Rtest test 0 1k

* wake, then prime, frequency and two Q steps, each an excitation, a hold and a settle, and
* 20 us over; the run stops at DONE
.csparam tstop = {2u + 20u + 4*(16*pow(2, exc_len) + 16*pow(2, settle_len) + 2)*div*20n + 20u}

.control
set num_threads=1
save done err qv
+ m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+ mf15 mf14 mf13 mf12 mf11 mf10 mf9 mf8 mf7 mf6 mf5 mf4 mf3 mf2 mf1 mf0
+ n1_9 n1_8 n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0
+ n2_9 n2_8 n2_7 n2_6 n2_5 n2_4 n2_3 n2_2 n2_1 n2_0
* The run ends 200 ns after DONE, so that ERR and the counts have settled.
stop when v(done) > 0.9
tran 10n $&tstop 0 $&max_step_run
let t_after = time[length(time) - 1] + 200n
delete all
stop when time > $&t_after
resume

let ok = 1
let half = 0.9
let t_read = t_after - 100n
let t_done = -1
meas tran t_done WHEN v(done)=half RISE=1
let err_v = -1
let qv_v = -1
meas tran err_v FIND v(err) AT=$&t_read
meas tran qv_v FIND v(qv) AT=$&t_read
source $ROOT/benches/read_counts.ctl
if t_done < 0 or err_v < 0 or ok < 1
  echo "error: DONE did not rise, or a count could not be read"
else
  let err_flag = err_v > half
  let qv_flag = qv_v > half
  echo "m_count = $&m_sum"
  echo "mf_count = $&mf_sum"
  echo "n1_count = $&n1_sum"
  echo "n2_count = $&n2_sum"
  echo "err_flag = $&err_flag"
  echo "qv_flag = $&qv_flag"
end
rusage time
.endc
.end
