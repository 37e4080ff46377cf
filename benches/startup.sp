DAERC bias tree start-up from EN and from a VDDA ramp, into the whole core

* core from its leaf cells, connected as in daerc_core, idle: phi1d high, code 1, resonator at rest
* Every bias branch leaves through a port pair so that the deck can probe it.
.include cells/daerc_integrator.spice
.subckt probed_core VDDA VSSA IBIAS AON HIGH LOW OTA_OUT OTA_IN HLP_OUT HLP_IN
+ CMP_OUT CMP_IN THR_OUT THR_IN
Rphi1d HIGH phi1d 200
Rphi1 LOW phi1 200
Rphi2 LOW phi2 200
Rphiaz LOW phiaz 200
Rphiaz2 LOW phiaz2 200
Rhold LOW hold 200
Rtap0 LOW tap0 200
Rtap1 LOW tap1 200
Rtmode LOW tmode 1k
Rcint0 HIGH cint0 1k
Rcint1 LOW cint1 1k
Rcint2 LOW cint2 1k
Rexc LOW exc 1k
Rtest test VSSA 1k
Rm res_p rm_l 100k
Lm rm_l lm_c 1.59
Cm lm_c res_n 15.9f
Cp res_p res_n 3.2p
XBIAS VDDA VSSA IBIAS AON OTA_OUT HLP_OUT CMP_OUT THR_OUT daerc_bias
XTHR VDDA VSSA THR_IN AON hold tap0 tap1 vmid vth daerc_thresholds
XFE VDDA VSSA exc res_p res_n vmid test phi1 phi1d tmode daerc_frontend
XINT VDDA VSSA OTA_IN HLP_IN res_n vout vmid phi1d phi2 cint0 cint1 cint2 daerc_integrator
XCMP VDDA VSSA CMP_IN AON vout vth vmid phiaz phiaz2 comp daerc_comparator
Ccomp comp VSSA 5f
.ends probed_core

* bench sink, one for each event, each an NMOS mirror with its own reference
Iref1 0 nref1 10u
XNREF1 nref1 nref1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSINK1 ibias1 nref1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iref2 0 nref2 10u
XNREF2 nref2 nref2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSINK2 ibias2 nref2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The phase inputs come from the logic supply, which is up before VDDA ramps.
Vhigh high 0 {vdd}
Vlow low 0 0

* event 1: VDDA up, EN rises at 2 us
Vdda1 vdda1 0 {vdd}
Ven1 en1_src 0 pwl(0 0 2u 0 2.0005u {vdd})
Ren1 en1_src en1 200
XCORE1 vdda1 0 ibias1 en1 high low ota_out1 ota1 hlp_out1 hlp1 cmp_out1 cmp1 thr_out1 thr1 probed_core
Vm_ota1 ota_out1 ota1 0
Vm_hlp1 hlp_out1 hlp1 0
Vm_cmp1 cmp_out1 cmp1 0
Vm_thr1 thr_out1 thr1 0

* event 2: VDDA ramps from 0 at 2 us, in 10 us, with EN tied to it
Vdda2 vdda2 0 pwl(0 0 2u 0 12u {vdd})
Ren2 vdda2 en2 1k
XCORE2 vdda2 0 ibias2 en2 high low ota_out2 ota2 hlp_out2 hlp2 cmp_out2 cmp2 thr_out2 thr2 probed_core
Vm_ota2 ota_out2 ota2 0
Vm_hlp2 hlp_out2 hlp2 0
Vm_cmp2 cmp_out2 cmp2 0
Vm_thr2 thr_out2 thr2 0

* Trapezoidal integration rings on the probe currents from one step to the next.
.option method=gear

.control
set num_threads=1
save i(vm_ota1) i(vm_hlp1) i(vm_cmp1) i(vm_thr1) i(vm_ota2) i(vm_hlp2) i(vm_cmp2) i(vm_thr2) v(vdda2)
tran 5n 40u 0 20n

let t_en = 2u
let t_supply = -1
let supply_final = v(vdda2)[length(v(vdda2)) - 1]
let supply_target = 0.95*supply_final
meas tran t_supply when v(vdda2)=supply_target rise=1
if t_supply < 0
  echo "startup: VDDA never reaches 95%"
  quit 1
end
let supply_us = 1e6*t_supply
echo "supply_95_us = $&supply_us"

* event 1 counts from EN, event 2 from VDDA at 95%
let t_ref_1 = t_en
let t_ref_2 = t_supply
let worst = -1
let off = 0
foreach event 1 2
  if $event = 1
    set kind = en
  else
    set kind = ramp
  end
  foreach block ota hlp cmp thr
    set branch = vm_$block$event
    let before = 1
    meas tran before find i($branch) at=1.9u
    if abs(before) > abs(off)
      let off = before
    end

    let final = -1
    let t95 = -1
    meas tran final avg i($branch) from=35u to=40u
    if final < 1u
      echo "startup: $branch settles at $&final A"
      quit 1
    end
    let target = 0.95*final
    meas tran t95 when i($branch)=target cross=last
    if t95 < 0
      echo "startup: $branch never reaches 95%"
      quit 1
    end
    let delay = t95 - t_ref_$event
    let current_ua = 1e6*final
    let delay_us = 1e6*delay
    echo "$branch final current $&current_ua uA"
    set name = "{$kind}_{$block}_us"
    echo "$name = $&delay_us"
    if delay > worst
      let worst = delay
    end
  end
end
let worst_us = 1e6*worst
let off_ua = 1e6*off
echo "off_current_ua = $&off_ua"
echo "time_us = $&worst_us"
.endc
.end
