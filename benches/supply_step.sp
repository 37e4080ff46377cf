DAERC supply step and ripple at the comparator after auto-zero, code 1, resonator at rest

* board supply: 10 mV step at 66 us, 1 MHz ripple burst from 80 us, through 1 Ohm and 10 nH
.param tstep = 66u
.param tripple = 80u
Vsupply supply_step 0 pwl(0 {vdd} {tstep} {vdd} {tstep+1n} {vdd+0.01})
Vripple supply supply_step sin(0 0.01 1e6 {tripple} 0 0)
Rsupply supply supply_l 1
Lsupply supply_l vdda 10n
* 100 nF of board decoupling at the pin damps the 10 nH against the core's own capacitance.
Cboard vdda board_esr 100n
Rboard board_esr 0 0.05

* bench bias, 10 uA sunk from the on-chip PMOS diode by an NMOS mirror with its own reference
Iref 0 nref 10u
XNREF nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSINK ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sequencer outputs through 200 Ohm, 1 ns edges
* AON at 1 us, HOLD after a 20 us wake wait, release at 26 us, auto-zero 15 us after it
Vaon aon_src 0 pwl(0 0 1u 0 1.001u {vdd})
Raon aon_src aon 200
Vhold hold_src 0 pwl(0 0 21u 0 21.001u {vdd})
Rhold hold_src hold 200
Vphi1d phi1d_src 0 pwl(0 {vdd} 26u {vdd} 26.001u 0)
Rphi1d phi1d_src phi1d 200
Vphi2 phi2_src 0 pwl(0 0 26.02u 0 26.021u {vdd})
Rphi2 phi2_src phi2 200
Vphiaz phiaz_src 0 pwl(0 0 41u 0 41.001u {vdd} 43.56u {vdd} 43.561u 0)
Rphiaz phiaz_src phiaz 200
Vphiaz2 phiaz2_src 0 pwl(0 0 41u 0 41.001u {vdd} 43.64u {vdd} 43.641u 0)
Rphiaz2 phiaz2_src phiaz2 200
Vlow low 0 0
Rphi1 low phi1 200
Rtap0 low tap0 200
Rtap1 low tap1 200
Cw_aon aon 0 10f
Cw_hold hold 0 10f
Cw_phi1 phi1 0 10f
Cw_phi1d phi1d 0 10f
Cw_phi2 phi2 0 10f
Cw_phiaz phiaz 0 10f
Cw_phiaz2 phiaz2 0 10f
Cw_tap0 tap0 0 10f
Cw_tap1 tap1 0 10f

* pins through 1 kOhm: sensor mode, C_int code 1
Vhigh high 0 {vdd}
Rtmode low tmode 1k
Rcint0 high cint0 1k
Rcint1 low cint1 1k
Rcint2 low cint2 1k
Rexc low exc 1k
Vtest vtest 0 {vdd/2}
Rtest vtest test 50

* analog core
.include cells/daerc_integrator.spice
.include cells/daerc_core.spice
XCORE vdda 0 ibias aon hold exc res_p res_n test phi1 phi1d phi2 phiaz phiaz2
+ tap0 tap1 tmode cint0 cint1 cint2 comp vout vmid daerc_core
Ccomp comp 0 5f

* reference resonator at rest
Cp res_n res_p 3.2p
Rm res_n rm1 100k
Lm rm1 rm2 1.59
Cm rm2 res_p 15.9f

.control
set num_threads=1
save v(vdda) v(vout) v(vmid) v(xcore.vth)
tran 10n 140u 0 10n

let dout = v(vout) - v(xcore.vth)

* drift before the step, two 5 us windows of whole resonator periods once the auto-zero kick
* has settled
let before1 = -10
let before2 = -10
let after = -10
let supply_before = -10
let supply_after = -10
let vmid_before = -10
let vmid_after = -10
meas tran before1 avg dout from=56u to=61u
meas tran before2 avg dout from=61u to=66u
meas tran after avg dout from=71u to=76u
meas tran supply_before avg v(vdda) from=61u to=66u
meas tran supply_after avg v(vdda) from=71u to=76u
meas tran vmid_before avg v(vmid) from=61u to=66u
meas tran vmid_after avg v(vmid) from=71u to=76u

* ripple, 1 MHz component over the burst's last 20 cycles
let phase = 2*pi*1e6*time
let out_sin = dout*sin(phase)
let out_cos = dout*cos(phase)
let supply_sin = v(vdda)*sin(phase)
let supply_cos = v(vdda)*cos(phase)
let vmid_sin = v(vmid)*sin(phase)
let vmid_cos = v(vmid)*cos(phase)
let os = 0
let oc = 0
let ss = 0
let sc = 0
let ms = 0
let mc = 0
meas tran os integ out_sin from=120u to=140u
meas tran oc integ out_cos from=120u to=140u
meas tran ss integ supply_sin from=120u to=140u
meas tran sc integ supply_cos from=120u to=140u
meas tran ms integ vmid_sin from=120u to=140u
meas tran mc integ vmid_cos from=120u to=140u

set tplot = $curplot
setplot const
let b1 = {$tplot}.before1
let b2 = {$tplot}.before2
let a1 = {$tplot}.after
let s1 = {$tplot}.supply_before
let s2 = {$tplot}.supply_after
let m1 = {$tplot}.vmid_before
let m2 = {$tplot}.vmid_after
if b1 < -9 or b2 < -9 or a1 < -9 or s1 < -9 or s2 < -9 or m1 < -9 or m2 < -9
  echo "supply_step: a level was not measured"
  quit 1
end

* the drift line from the two windows before the step, carried 10 us on to the window after it
let slope = (b2 - b1)/5u
let expected = b2 + slope*10u
let supply_delta = s2 - s1
if supply_delta < 5m
  echo "supply_step: the supply moved only $&supply_delta V"
  quit 1
end
let step_ratio = (a1 - expected)/supply_delta
let vmid_ratio = (m2 - m1)/supply_delta

let out_amp = 2/20u*sqrt({$tplot}.os^2 + {$tplot}.oc^2)
let supply_amp = 2/20u*sqrt({$tplot}.ss^2 + {$tplot}.sc^2)
let vmid_amp = 2/20u*sqrt({$tplot}.ms^2 + {$tplot}.mc^2)
if supply_amp < 1m
  echo "supply_step: no ripple at the pin ($&supply_amp V)"
  quit 1
end
let ripple_ratio = out_amp/supply_amp
let vmid_ripple = vmid_amp/supply_amp

let step_abs = abs(step_ratio)
let supply_mv = 1000*supply_delta
let supply_ripple_mv = 1000*supply_amp
let level_mv = 1000*b2
echo "supply_step_mv = $&supply_mv"
echo "supply_ripple_mv = $&supply_ripple_mv"
echo "level_mv = $&level_mv"
echo "slope_uv_per_us = $&slope"
echo "step_signed_mv_per_mv = $&step_ratio"
echo "vmid_step_mv_per_mv = $&vmid_ratio"
echo "vmid_ripple_mv_per_mv = $&vmid_ripple"
echo "step_mv_per_mv = $&step_abs"
echo "ripple_mv_per_mv = $&ripple_ratio"
.endc
.end
