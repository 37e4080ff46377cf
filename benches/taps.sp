Threshold taps through the mux, T50 and T200 above VMID and their ratio

.param tap0=0 tap1=0

Vdd vdda 0 {vdd}
Vtap0 tap0_src 0 {vdd*tap0}
Rtap0 tap0_src tap0 1k
Vtap1 tap1_src 0 {vdd*tap1}
Rtap1 tap1_src tap1 1k
Ithr vdda ib_thr 2.5u
XTHR vdda 0 ib_thr vdda 0 tap0 tap1 vmid vth daerc_thresholds

.control
set num_threads=1

* tap 1 (T50)
alterparam tap0 = 1
alterparam tap1 = 0
reset
op
set oplot = $curplot
setplot const
let t50 = {$oplot}.v(vth) - {$oplot}.v(vmid)

* tap 2 (T200)
alterparam tap0 = 0
alterparam tap1 = 1
reset
op
set oplot = $curplot
setplot const
let t200 = {$oplot}.v(vth) - {$oplot}.v(vmid)
let vsupply = {$oplot}.v(vdda)

if t50 <= 0 or t200 <= 0
  echo "taps: a tap is not above VMID ($&t50, $&t200)"
  quit 1
end
let ratio = t200 / t50
let t50_mv = 1000*t50
let t200_mv = 1000*t200
let t50_share = vsupply/t50
echo "t50_mv = $&t50_mv"
echo "t200_mv = $&t200_mv"
echo "vdda_over_t50 = $&t50_share"
echo "tap_ratio = $&ratio"
.endc
.end
