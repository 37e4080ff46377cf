DAERC test mode, 1 MHz tone on TEST at 180 mV then 450 mV peak, N = 16, whole circuit
.param tmode=1 qen=0 nsel=0 div=50 exc_len=0 settle_len=0 cint=1
* maximum step from the convergence run, whole-circuit failure notes
.param max_step=1n
.include benches/whole.inc

* No resonator: RES_P and RES_N are open, as on a tester, and C_rep stands in for C_p.


* Each measurement takes two START pulses. The first begins it: wake (1000 clocks),
* precharge (100), wait (50), auto-zero (132), then READY, about 25.8 us after it. The
* tester applies the tone about 10 us after READY and pulses START again 0.5 us later to
* say that the tone is on. The count then takes about 88 us (hold-off, 16 + 16 periods,
* two guards and 2 x 32 periods of Q).
*   low tone:  START 2 us, READY about 27.8 us, tone 38 to 130 us, START 38.5 us
*   high tone: START 132 us, READY about 157.8 us, tone 168 to 260 us, START 168.5 us
Vstart start_src 0 PWL(0 0
+ 2u 0 2.002u {vdd} 2.2u {vdd} 2.202u 0
+ 38.5u 0 38.502u {vdd} 38.7u {vdd} 38.702u 0
+ 132u 0 132.002u {vdd} 132.2u {vdd} 132.202u 0
+ 168.5u 0 168.502u {vdd} 168.7u {vdd} 168.702u 0)
Rstart start_src start 1k

* Tester tone through 50 Ohm, centred on 0.9 V, which TEST also holds during auto-zero.
* Each burst starts and ends at a zero crossing, 92 whole periods long.
Btone tone_src 0 V = 0.9
+ + 0.18 * sin(2 * pi * 1e6 * (time - 38u)) * u(time - 38u) * u(130u - time)
+ + 0.45 * sin(2 * pi * 1e6 * (time - 168u)) * u(time - 168u) * u(260u - time)
Rtone tone_src test 50

.control
set num_threads=1
save comp vout vmid test ready done err busy
+ m15 m14 m13 m12 m11 m10 m9 m8 m7 m6 m5 m4 m3 m2 m1 m0
+ mf15 mf14 mf13 mf12 mf11 mf10 mf9 mf8 mf7 mf6 mf5 mf4 mf3 mf2 mf1 mf0
+ n1_9 n1_8 n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0
+ n2_9 n2_8 n2_7 n2_6 n2_5 n2_4 n2_3 n2_2 n2_1 n2_0
tran 10n 266u 0 $&max_step_run

let ok = 1
let half = 0.9

* the schedule must hold: READY before each tone, DONE before the next START
let ready1 = -1
meas tran ready1 WHEN v(ready)=half RISE=1
let done1 = -1
meas tran done1 WHEN v(done)=half RISE=1
let ready2 = -1
meas tran ready2 WHEN v(ready)=half RISE=2
let done2 = -1
meas tran done2 WHEN v(done)=half RISE=2
if ready1 < 0 or done1 < 0 or ready2 < 0 or done2 < 0
  let ok = 0
  echo "error: a measurement did not run to DONE (READY $&ready1 $&ready2, DONE $&done1 $&done2)"
end
if ok > 0
  if ready1 > 38u or done1 > 130u or ready2 > 168u or done2 > 260u
    let ok = 0
    echo "error: the tester schedule does not fit the sequence"
  end
end

* results of each measurement, read before the next START and at the end
let k = 0
while k < 2 and ok > 0
  let tr = 131u
  if k > 0
    let tr = 265u
  end
  let errv = -1
  meas tran errv FIND v(err) AT=$&tr
  let t_read = tr
  source $ROOT/benches/read_counts.ctl
  if errv < 0 or ok = 0
    let ok = 0
  end
  if ok > 0 and errv < half
    echo "m_count = $&m_sum"
    echo "mf_count = $&mf_sum"
    if k = 0
      echo "n1_low_tone = $&n1_sum"
      echo "n2_low_tone = $&n2_sum"
    else
      echo "n1_high_tone = $&n1_sum"
      echo "n2_high_tone = $&n2_sum"
    end
  else
    echo "error: ERR high after tone $&k (err $&errv, m $&m_sum, mf $&mf_sum)"
  end
  let k = k + 1
end

* tone amplitude that reached VOUT, over the first measurement's Q count
let vout_pp = -1
meas tran vout_pp PP v(vout) FROM=100u TO=120u
let gain_amp_mv = vout_pp / 2 * 1000
echo "vout_low_tone_mv = $&gain_amp_mv"
rusage time
.endc
.end
