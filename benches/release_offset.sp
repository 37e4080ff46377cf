Integrator precharge hold and release level with a forced OTA input offset of +-3 mV

.param vos=3m
.param trel=5u

* supplies and bias
Vdd vdda 0 {vdd}
Ib vdda ib 10u

* helper bias from a PMOS mirror output, as the bias tree gives it, so that the
* branch really stops when the helper opens it outside phi1d
Ibr bhr 0 10u
XPBR bhr bhr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBO ibh_src bhr vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vibh ibh_src ibh 0

* helper supply probe
Vhdd vdda vddh 0

* VMID as the thresholds block drives it, 22 kOhm Thevenin with 40 pF
XRM1 vdda vmid 0 sky130_fd_pr__res_high_po_0p35 l=47
XRM2 vmid 0 0 sky130_fd_pr__res_high_po_0p35 l=47
XCM 0 vmid sky130_fd_pr__cap_mim_m3_1 w=141 l=141

* phi1d falls at trel and phi2 rises one 50 MHz clock later
* 0.5 ns edges through 200 Ohm, as the sequencer drives the switch gates
Vphi phi1d_src 0 pwl(0 {vdd} {trel} {vdd} {trel+0.5n} 0)
Rphi phi1d_src phi1d 200
Cw_phi1d phi1d 0 10f
Vphi2 phi2_src 0 pwl(0 0 {trel+20n} 0 {trel+20.5n} {vdd})
Rphi2 phi2_src phi2 200
Cw_phi2 phi2 0 10f

* The forced offset sits in series with the non-inverting input, so a positive vos
* acts as an OTA input offset that raises VOUT.
Vos inp vmid {vos}
XOTA vdda 0 ib inp vg vout xm daerc_ota
XHLP vddh 0 ibh phi1d phi2 vout vmid xm daerc_helper

* C_int bank at code 1
XCINT vdda 0 vg vout vmid c0 c1 c2 daerc_cint
Vc0 c0 0 {vdd}
Vc1 c1 0 0
Vc2 c2 0 0

* front end after phi1: clamp in phi1d, RES_P held
XFE vdda 0 exc resp vg vmid test 0 phi1d 0 daerc_frontend
Vexc exc_src 0 0
Rexc exc_src exc 1k
Vtest vtest 0 {vdd/2}
Rtest vtest test 50

* reference resonator at rest
Cp vg resp 3.2p
Rm vg rm1 100k
Lm rm1 rm2 1.59
Cm rm2 resp 15.9f

* comparator input, C_AZ into the preamp gate held at its auto-zero level
XCAZ vout caz sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XPRE 0 caz 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vaz vaz 0 {vdd/2}
Raz caz vaz 10k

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
