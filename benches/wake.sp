DAERC wake from AON, idle core with the helper holding VOUT at VMID

* AON rises at 5 us, the time the control block below counts from
.param t_aon=5u

* supply, bench sink and AON
Vsup vsup 0 {vdd}
Rsup vsup vdda 1
VSSA vssa 0 0
Iref 0 nref 10u
XNREF nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSINK ibias_sink nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vm_in ibias ibias_sink 0
Vaon aon_src 0 pwl(0 0 {t_aon} 0 {t_aon+0.5n} {vdd})
Raon aon_src aon 200
Cw_aon aon 0 10f

* idle phases: phi1d high, every other phase low, HOLD low, TAP 0, sensor mode, code 1
Vhigh high_src 0 {vdd}
Vlow low_src 0 0
Rphi1d high_src phi1d 200
Rphi1 low_src phi1 200
Rphi2 low_src phi2 200
Rphiaz low_src phiaz 200
Rphiaz2 low_src phiaz2 200
Rhold low_src hold 200
Rtap0 low_src tap0 200
Rtap1 low_src tap1 200
Rtmode low_src tmode 1k
Rcint0 high_src cint0 1k
Rcint1 low_src cint1 1k
Rcint2 low_src cint2 1k
Rexc low_src exc 1k
Rtest test 0 1k

* resonator at rest
Rm res_p rm_l 100k
Lm rm_l lm_c 1.59
Cm lm_c res_n 15.9f
Cp res_p res_n 3.2p

* analog core from its leaf cells, connected as in daerc_core, with a probe on every bias branch
.include cells/daerc_integrator.spice
XBIAS vdda vssa ibias aon ota_out hlp_out cmp_out thr_out daerc_bias
Vm_ota ota_out ib_ota 0
Vm_hlp hlp_out ib_hlp 0
Vm_cmp cmp_out ib_cmp 0
Vm_thr thr_out ib_thr 0
XTHR vdda vssa ib_thr aon hold tap0 tap1 vmid vth daerc_thresholds
XFE vdda vssa exc res_p res_n vmid test phi1 phi1d tmode daerc_frontend
XINT vdda vssa ib_ota ib_hlp res_n vout vmid phi1d phi2 cint0 cint1 cint2 daerc_integrator
XCMP vdda vssa ib_cmp aon vout vth vmid phiaz phiaz2 comp daerc_comparator
Ccomp comp vssa 5f

* Trapezoidal integration rings on the probe currents from one step to the next, by about 6%.
.option method=gear

.control
set num_threads=1
save vmid vout aon i(vm_in) i(vm_ota) i(vm_hlp) i(vm_cmp) i(vm_thr)
tran 20n 105u 0 50n

let t_aon = 5u
let t_end = 105u
let t_final = t_end - 5u
let t_drift = t_end - 25u
let worst = 0

* Each event is the last time its signal leaves the band around its final value.
* A signal that never leaves the band after AON counts as settled at AON.
foreach event vmid vout in ota hlp cmp thr
  strcmp is_vmid $event vmid
  strcmp is_vout $event vout
  if $is_vmid = 0 or $is_vout = 0
    let signal = v($event)
  else
    let signal = i(vm_$event)
  end
  let final = -99
  let before = -99
  meas tran final avg signal from=$&t_final to=$&t_end
  meas tran before avg signal from=$&t_drift to=$&t_final
  if final < -98 or before < -98
    echo "wake: no final value of $event"
    quit 1
  end
  if $is_vmid = 0 or $is_vout = 0
    let band = 0.1m
  else
    let band = 0.01*abs(final)
  end
  if abs(final - before) > 0.2*band
    echo "wake: $event still moves at the end of the run, $&before then $&final"
    quit 1
  end

  let upper = final + band
  let lower = final - band
  let t_up = -1
  let t_low = -1
  meas tran t_up when signal=upper cross=last from=$&t_aon
  meas tran t_low when signal=lower cross=last from=$&t_aon
  let settled = t_up
  if t_low > settled
    let settled = t_low
  end
  if settled < 0
    let top = 99
    let bottom = -99
    meas tran top max signal from=$&t_aon to=$&t_end
    meas tran bottom min signal from=$&t_aon to=$&t_end
    if top > upper or bottom < lower
      echo "wake: no settling time for $event"
      quit 1
    end
    let settled = t_aon
  end

  let delay_us = 1e6*(settled - t_aon)
  if $is_vmid = 0 or $is_vout = 0
    let final_print = final
    echo "$event final $&final_print V"
  else
    let final_print = 1e6*final
    echo "$event final $&final_print uA"
  end
  set name = "wake_{$event}_us"
  echo "$name = $&delay_us"
  if delay_us > worst
    let worst = delay_us
  end
end
echo "wake_us = $&worst"
.endc
.end
