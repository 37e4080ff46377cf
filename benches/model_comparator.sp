DAERC comparator delay against input slope, 1 MHz sinusoid after auto-zero

.param amp = 0.16

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* bias, 10 uA sunk from IBIAS
ibias ibias 0 10u
ven en_src 0 {vdd}
ren en_src en 1k
.include cells/daerc_bias.spice
.include cells/daerc_thresholds.spice
xbias vdda vssa ibias en ib_ota ib_hlp ib_cmp ib_thr daerc_bias
xdota ib_ota ib_ota vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdhlp ib_hlp ib_hlp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* thresholds at the 0 mV tap
vtap tap_src 0 0
rtap0 tap_src tap0 1k
rtap1 tap_src tap1 1k
xthr vdda vssa ib_thr en 0 tap0 tap1 vmid vth daerc_thresholds

* integrator output at VMID during auto-zero, then a 1 MHz sinusoid from 5 us
* 2 kOhm source, 0.3 pF of C_int and wiring
vin vin_src 0 sin({vdd/2} {amp} 1meg 5u)
rvin vin_src vin 2k
cvin vin 0 0.3p

* phiAZ for 128 clocks, phiAZ2 released 80 ns after it, 1 kOhm and 1 ns edges
vaz az_src 0 pwl(0 0 1u 0 1.001u {vdd} 3.56u {vdd} 3.561u 0)
raz az_src phiaz 1k
vaz2 az2_src 0 pwl(0 0 1u 0 1.001u {vdd} 3.64u {vdd} 3.641u 0)
raz2 az2_src phiaz2 1k

xcmp vdda vssa ib_cmp vdda vin vth vmid phiaz phiaz2 comp daerc_comparator
ccomp comp 0 5f

.control
set num_threads=1
save vdda vin comp

* Delay of the third rising and falling crossing, from the input's crossing of the level
* stored in auto-zero to COMP at half supply. The slope there is 2 pi 1 MHz times amp.
foreach amp 0.64 0.32 0.16 0.08 0.04 0.02 0.01 0.005
  alterparam amp = $amp
  reset
  tran 0.5n 7.8u 0 1n
  let half = 0.5*v(vdda)[0]
  let stored = -1
  let tv_r = -1
  let tv_f = -1
  meas tran stored find v(vin) at=3.5u
  meas tran tv_r when v(vin)=stored rise=1 from=6.8u
  meas tran tv_f when v(vin)=stored fall=1 from=7.3u
  if stored < 0 or tv_r < 0 or tv_f < 0
    echo "model_comparator: no input crossing at amplitude $amp"
    quit 1
  end
  let from_r = tv_r - 150n
  let from_f = tv_f - 150n
  let tc_r = -1
  let tc_f = -1
  meas tran tc_r when v(comp)=half rise=1 from=$&from_r
  meas tran tc_f when v(comp)=half fall=1 from=$&from_f
  if tc_r < 0 or tc_f < 0
    echo "model_comparator: COMP did not follow at amplitude $amp"
    quit 1
  end
  let slope = 2*pi*1e6*$amp
  let d_r = tc_r - tv_r
  let d_f = tc_f - tv_f
  echo "delay $amp $&slope $&d_r $&d_f"
  destroy all
end
echo "comparator runs end"
.endc
.end
