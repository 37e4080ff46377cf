Integrator precharge hold and release level with a forced OTA input offset of +-3 mV

.param vos=3m
.param trel=5u

.param cb0=1 cb1=0 cb2=0
.include benches/integrator.inc

.control
set num_threads=1
save vout vmid vg phi1d vhdd#branch vibh#branch

let trel = 5u
let thold0 = trel - 0.2u
let tmeas = trel + 1u
let hold_max = 0
let release_max = 0
let runs = 0

foreach vosv 3m -3m
  alterparam vos = $vosv
  reset
  tran 0.5n 6.2u 0 5n

  * sentinels, since a failed measure keeps its old value
  let hold_v = -10
  let release_v = -10
  let vg_v = -10
  let on_a = -1
  let off_a = -1
  let helper_a = i(vhdd) + i(vibh)
  let dout = v(vout) - v(vmid)
  let dvg = v(vg) - v(vmid)
  meas tran hold_v avg dout from=thold0 to=trel
  meas tran release_v find dout at=tmeas
  meas tran vg_v find dvg at=tmeas
  meas tran on_a avg helper_a from=thold0 to=trel
  meas tran off_a avg helper_a from=tmeas to=6.2u

  set tplot = $curplot
  setplot const
  let hold = {$tplot}.hold_v
  let release = {$tplot}.release_v
  let vg_release = {$tplot}.vg_v
  let helper_on = {$tplot}.on_a
  let helper_off = {$tplot}.off_a
  if helper_on < 0
    echo "release_offset: no helper current in phi1d at vos $vosv"
    quit 1
  end
  if hold < -9
    echo "release_offset: no hold level at vos $vosv"
    quit 1
  end
  if release < -9
    echo "release_offset: no release level at vos $vosv"
    quit 1
  end

  let hold_mv = 1000*hold
  let release_mv = 1000*release
  let vg_mv = 1000*vg_release
  if runs = 0
    let hold_pos_mv = hold_mv
    let release_pos_mv = release_mv
    echo "vg_pos_mv = $&vg_mv"
    let helper_on_ua = 1e6*helper_on
    let helper_off_ua = 1e6*helper_off
    echo "helper_on_ua = $&helper_on_ua"
    echo "helper_off_ua = $&helper_off_ua"
  else
    let hold_neg_mv = hold_mv
    let release_neg_mv = release_mv
    echo "vg_neg_mv = $&vg_mv"
  end
  if abs(hold_mv) > hold_max
    let hold_max = abs(hold_mv)
  end
  if abs(release_mv) > release_max
    let release_max = abs(release_mv)
  end
  let runs = runs + 1
  destroy $tplot
end

if runs < 2
  echo "release_offset: only $&runs of 2 offsets measured"
  quit 1
end

echo "hold_pos_mv = $&hold_pos_mv"
echo "hold_neg_mv = $&hold_neg_mv"
echo "release_pos_mv = $&release_pos_mv"
echo "release_neg_mv = $&release_neg_mv"
echo "hold_max_mv = $&hold_max"
echo "release_max_mv = $&release_max"
.endc
.end
