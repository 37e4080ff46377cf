DAERC with the resonator absent, RES_P and RES_N open, whole circuit
.param tmode=0 qen=0 nsel=0 div=50 exc_len=0 settle_len=0 cint=1
* 1 ns: at 2 ns the Icarus shim reported a time reversal at ff_hot (whole-circuit failure notes)
.param max_step=1n
.include benches/whole.inc

* No resonator and no C_p. The frequency count must end with ERR high, whether the
* comparator stays quiet (no-edge time-out) or noise and loop ringing toggle it (edge rules).

Vstart start_src 0 PWL(0 0 2u 0 2.002u {vdd} 2.2u {vdd} 2.202u 0)
Rstart start_src start 1k
Rtest test 0 1k

.control
set num_threads=1
save comp vout vmid phi1d done err busy
* The run ends 200 ns after DONE, so that ERR has settled; 160 us is a bound.
stop when v(done) > 0.9
tran 10n 160u 0 $&max_step_run
let t_after = time[length(time) - 1] + 200n
delete all
stop when time > $&t_after
resume

let half = 0.9
let tend = t_after - 100n
let t_done = -1
meas tran t_done WHEN v(done)=half RISE=1
let err_v = -1
meas tran err_v FIND v(err) AT=tend
if t_done > 0 and err_v >= 0
  let err_flag = 0
  if err_v > half
    let err_flag = 1
  end
  let done_us = t_done * 1e6
  echo "err_flag = $&err_flag"
  echo "done_us = $&done_us"
else
  echo "error: DONE never rose (t_done $&t_done, err $&err_v)"
end
rusage time
.endc
.end
