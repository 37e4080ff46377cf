Release level and ring-down headroom at codes 1 and 2, OTA and helper as drawn, no forced offset

.param cb0=1 cb1=0 cb2=0
.param trel=5u
.param vos=0
.include benches/integrator.inc

.control
set num_threads=1
save vout vmid vdda

* The reference run gives a 180 mV ring-down at code 2, 54 fC of charge swing. Its centre
* sits 17% of the amplitude off the start level at the drive's 10 deg release phase, so the
* peak lies 1.17 amplitudes from the release level. The swing ends 0.25 V inside each rail.
let charge = 54f
let unit = 0.15p
let runs = 0

foreach code 1 2
  if $code = 1
    alterparam cb0 = 1
    alterparam cb1 = 0
  else
    alterparam cb0 = 0
    alterparam cb1 = 1
  end
  reset
  tran 0.5n 6.2u 0 5n

  let release_v = -10
  let vsupply = v(vdda)[0]
  let dout = v(vout) - v(vmid)
  meas tran release_v find dout at=6u
  set tplot = $curplot
  setplot const
  let level = {$tplot}.release_v
  if level < -9
    echo "release_mismatch: no release level at code $code"
    quit 1
  end
  let vsupply = {$tplot}.vsupply
  let amplitude = charge / ($code * unit)
  let room = vsupply/2 - 0.25
  let headroom = room - abs(level) - 1.17*amplitude
  let level_mv = 1000*level
  let headroom_mv = 1000*headroom
  let amplitude_mv = 1000*amplitude
  echo "release_mv_code$code = $&level_mv"
  echo "amplitude_mv_code$code = $&amplitude_mv"
  echo "headroom_mv_code$code = $&headroom_mv"
  let runs = runs + 1
  destroy $tplot
end

if runs < 2
  echo "release_mismatch: only $&runs of 2 codes measured"
  quit 1
end
.endc
.end
