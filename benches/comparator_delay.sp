DAERC comparator delay against input slope

.param vlevel = {vdd/2 + 0.06}

* supplies and shared clocks
vdda vdda 0 {vdd}
vtap tap_src 0 0
* phiAZ for 128 clocks, phiAZ2 released 80 ns after it, 1 kOhm and 1 ns edges
vaz az_src 0 pwl(0 0 1u 0 1.001u {vdd} 3.56u {vdd} 3.561u 0)
vaz2 az2_src 0 pwl(0 0 1u 0 1.001u {vdd} 3.64u {vdd} 3.641u 0)

* 2.0 V/us: step 50 mV below the stored level at 4.5 us, ramp through it from 5 us
ib_s2000 vdda ib_s2000 2.5u
rt0_s2000 tap_src tap0_s2000 1k
rt1_s2000 tap_src tap1_s2000 1k
ithr_s2000 vdda ibthr_s2000 2.5u
xthr_s2000 vdda 0 ibthr_s2000 vdda 0 tap0_s2000 tap1_s2000 vmid_s2000 vth_s2000 daerc_thresholds
vin_s2000 vsrc_s2000 0 pwl(0 {vlevel} 4.5u {vlevel} 4.7u {vlevel-0.05} 5u {vlevel-0.05} 5.05e-06 {vlevel+0.05})
rin_s2000 vsrc_s2000 vin_s2000 2k
cin_s2000 vin_s2000 0 0.3p
raz_s2000 az_src phiaz_s2000 1k
raz2_s2000 az2_src phiaz2_s2000 1k
x_s2000 vdda 0 ib_s2000 vdda vin_s2000 vth_s2000 vmid_s2000 phiaz_s2000 phiaz2_s2000 comp_s2000 daerc_comparator
cc_s2000 comp_s2000 0 5f

* 0.7 V/us: step 50 mV below the stored level at 4.5 us, ramp through it from 5 us
ib_s700 vdda ib_s700 2.5u
rt0_s700 tap_src tap0_s700 1k
rt1_s700 tap_src tap1_s700 1k
ithr_s700 vdda ibthr_s700 2.5u
xthr_s700 vdda 0 ibthr_s700 vdda 0 tap0_s700 tap1_s700 vmid_s700 vth_s700 daerc_thresholds
vin_s700 vsrc_s700 0 pwl(0 {vlevel} 4.5u {vlevel} 4.7u {vlevel-0.05} 5u {vlevel-0.05} 5.14286e-06 {vlevel+0.05})
rin_s700 vsrc_s700 vin_s700 2k
cin_s700 vin_s700 0 0.3p
raz_s700 az_src phiaz_s700 1k
raz2_s700 az2_src phiaz2_s700 1k
x_s700 vdda 0 ib_s700 vdda vin_s700 vth_s700 vmid_s700 phiaz_s700 phiaz2_s700 comp_s700 daerc_comparator
cc_s700 comp_s700 0 5f

* 0.09 V/us: step 50 mV below the stored level at 4.5 us, ramp through it from 5 us
ib_s90 vdda ib_s90 2.5u
rt0_s90 tap_src tap0_s90 1k
rt1_s90 tap_src tap1_s90 1k
ithr_s90 vdda ibthr_s90 2.5u
xthr_s90 vdda 0 ibthr_s90 vdda 0 tap0_s90 tap1_s90 vmid_s90 vth_s90 daerc_thresholds
vin_s90 vsrc_s90 0 pwl(0 {vlevel} 4.5u {vlevel} 4.7u {vlevel-0.05} 5u {vlevel-0.05} 6.11111e-06 {vlevel+0.05})
rin_s90 vsrc_s90 vin_s90 2k
cin_s90 vin_s90 0 0.3p
raz_s90 az_src phiaz_s90 1k
raz2_s90 az2_src phiaz2_s90 1k
x_s90 vdda 0 ib_s90 vdda vin_s90 vth_s90 vmid_s90 phiaz_s90 phiaz2_s90 comp_s90 daerc_comparator
cc_s90 comp_s90 0 5f

* 0.03 V/us: step 50 mV below the stored level at 4.5 us, ramp through it from 5 us
ib_s30 vdda ib_s30 2.5u
rt0_s30 tap_src tap0_s30 1k
rt1_s30 tap_src tap1_s30 1k
ithr_s30 vdda ibthr_s30 2.5u
xthr_s30 vdda 0 ibthr_s30 vdda 0 tap0_s30 tap1_s30 vmid_s30 vth_s30 daerc_thresholds
vin_s30 vsrc_s30 0 pwl(0 {vlevel} 4.5u {vlevel} 4.7u {vlevel-0.05} 5u {vlevel-0.05} 8.33333e-06 {vlevel+0.05})
rin_s30 vsrc_s30 vin_s30 2k
cin_s30 vin_s30 0 0.3p
raz_s30 az_src phiaz_s30 1k
raz2_s30 az2_src phiaz2_s30 1k
x_s30 vdda 0 ib_s30 vdda vin_s30 vth_s30 vmid_s30 phiaz_s30 phiaz2_s30 comp_s30 daerc_comparator
cc_s30 comp_s30 0 5f

.save v(vdda) v(vin_s2000) v(comp_s2000) v(vin_s700) v(comp_s700) v(vin_s90) v(comp_s90) v(vin_s30) v(comp_s30)

.control
set num_threads=1
tran 1n 8.4u 0 2n
let half = 0.5*v(vdda)[0]
let stored_s2000 = -1
let tc_s2000 = -1
let tv_s2000 = -1
meas tran stored_s2000 find v(vin_s2000) at=3.5u
meas tran tv_s2000 when v(vin_s2000)=stored_s2000 rise=1 from=5u
meas tran tc_s2000 when v(comp_s2000)=half rise=1 from=5u
if tv_s2000 < 0 or tc_s2000 < 0 or stored_s2000 < 0
  echo "comparator_delay: no crossing at 2.0 V/us"
  quit 1
end
let d_s2000 = 1e9*(tc_s2000 - tv_s2000)
echo "delay_s2000_ns = $&d_s2000"
let stored_s700 = -1
let tc_s700 = -1
let tv_s700 = -1
meas tran stored_s700 find v(vin_s700) at=3.5u
meas tran tv_s700 when v(vin_s700)=stored_s700 rise=1 from=5u
meas tran tc_s700 when v(comp_s700)=half rise=1 from=5u
if tv_s700 < 0 or tc_s700 < 0 or stored_s700 < 0
  echo "comparator_delay: no crossing at 0.7 V/us"
  quit 1
end
let d_s700 = 1e9*(tc_s700 - tv_s700)
echo "delay_s700_ns = $&d_s700"
let stored_s90 = -1
let tc_s90 = -1
let tv_s90 = -1
meas tran stored_s90 find v(vin_s90) at=3.5u
meas tran tv_s90 when v(vin_s90)=stored_s90 rise=1 from=5u
meas tran tc_s90 when v(comp_s90)=half rise=1 from=5u
if tv_s90 < 0 or tc_s90 < 0 or stored_s90 < 0
  echo "comparator_delay: no crossing at 0.09 V/us"
  quit 1
end
let d_s90 = 1e9*(tc_s90 - tv_s90)
echo "delay_s90_ns = $&d_s90"
let stored_s30 = -1
let tc_s30 = -1
let tv_s30 = -1
meas tran stored_s30 find v(vin_s30) at=3.5u
meas tran tv_s30 when v(vin_s30)=stored_s30 rise=1 from=5u
meas tran tc_s30 when v(comp_s30)=half rise=1 from=5u
if tv_s30 < 0 or tc_s30 < 0 or stored_s30 < 0
  echo "comparator_delay: no crossing at 0.03 V/us"
  quit 1
end
let d_s30 = 1e9*(tc_s30 - tv_s30)
echo "delay_s30_ns = $&d_s30"
let drift = d_s90 - d_s700
echo "delay_drift_ns = $&drift"
.endc
.end
