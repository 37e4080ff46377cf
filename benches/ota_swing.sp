OTA gain at 1 MHz against the output level

* The largest excursion of VOUT from VMID that the pin rule allows (daerc/model.py, swing())
.csparam allowed = 0.56
.param shift = 0

* supplies and the bias tree from a mirror sink with its own reference
Vdd vdda 0 {vdd}
Vssa vssa 0 0
Ven en 0 {vdd}
Iref 0 nref 10u
XNREF nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSINK ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.include cells/daerc_bias.spice
xbias vdda vssa ibias en ib_ota ib_hlp ib_cmp ib_thr daerc_bias
XDCMP ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VMID from the thresholds block, as the integrator sees it
.include cells/daerc_thresholds.spice
xthr vdda vssa ib_thr en 0 0 0 vmid vth daerc_thresholds

* amplifier, helper held off
XOTA vdda vssa ib_ota vmid inn vout xm daerc_ota
XHLP vdda vssa ib_hlp 0 vdda vout vmid xm daerc_helper

* DC feedback through a level shift, so VOUT rests at VMID + shift; open above 1 Hz
Vshift vout vfb {shift}
Rdc vfb inn 1g
Cdc inn vin 1u
Vin vin vmid dc 0 ac 1

* load as in the integrator at code 7, C_AZ and C_int in series with C_p
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5

.control
set num_threads=1
let worst = 1000

* output levels from -0.6 to +0.6 V about VMID, then the rule's two edges
foreach step -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 -100 100
  if abs($step) = 100
    let target = allowed * $step / 100
  else
    let target = 0.1 * $step
  end
  alterparam shift = $&target
  reset
  op
  let level_dc = v(vout) - v(vmid)
  set level_text = "$&level_dc"
  ac lin 1 1e6 1e6
  let out_dc = $level_text
  let g0 = db(mag(v(vout)/v(vin)))
  echo "level $&target V: VOUT - VMID $&out_dc V, gain at 1 MHz $&g0 dB"
  if abs(out_dc - target) > 0.01
    echo "ota_swing: VOUT did not reach $&target V"
    quit 1
  end
  if abs($step) = 100
    if g0 < worst
      let worst = g0
    end
  end
end
echo "gain_at_swing_db = $&worst"
.endc
.end
