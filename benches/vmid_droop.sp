DAERC held VMID droop from auto-zero to the last count, with and without a supply move after HOLD

* Longest interval the pins allow, auto-zero to the end of Q2's count:
*   DIV 500 at 50 MHz is 10 us a drive period
*   EXC_LEN = SETTLE_LEN = 7 is 16 x 2^7 = 2048 periods, 20.48 ms
*   frequency excitation, settle, Q1 excitation, settle, Q2 excitation: 5 x 20.48 = 102.4 ms
*   three counts: the frequency count ends within 2 x (64 + 4) = 136 periods (1.36 ms) and
*   each Q count ends 2 periods after its last edge, so 120 ms covers them with room to spare
* The supply moves once the hold switch is off and before auto-zero, so the whole relaxation that
* the move starts lies inside the window, while VMID's direct response to it (the supply_step
* bench's figure) has settled before the window opens.

.param move=0
.param tmove=50u

* At the default reltol the 50 us step smeared the hold switches' turn-off and put up to 65 uV
* onto HN in some samples; 1e-4 matches a run at 0.5 us.
.option reltol=1e-4

* board supply through 1 Ohm and 10 nH with 100 nF at the pin, moved by {move} over 1 us
Vsupply supply 0 pwl(0 {vdd} {tmove} {vdd} {tmove+1u} {vdd+move})
Rsupply supply supply_l 1
Lsupply supply_l vdda 10n
Cboard vdda board_esr 100n
Rboard board_esr 0 0.05

* bias branches as the bias tree gives them while awake
Ithr vdda ib_thr 2.5u
Icmp vdda ib_cmp 2.5u

* awake, HOLD rises at 20 us, the integrator released and the comparator out of auto-zero
Vhigh high 0 {vdd}
Vlow low 0 0
Vhold hold_src 0 pwl(0 0 20u 0 20.001u {vdd})
Rhold hold_src hold 200
Cw_hold hold 0 10f
Rtap0 low tap0 200
Rtap1 low tap1 200
XTHR vdda 0 ib_thr high hold tap0 tap1 vmid vth daerc_thresholds

* VMID loads: the clamp and its isolated well, C_rep's parking well, the comparator's middle nodes
* The front end is not drawn, so the deck brings its schematic as part of the fixture.
.include cells/daerc_frontend.spice
Rexc low exc 1k
Vtest vtest 0 {vdd/2}
Rtest vtest test 50
Vvg vg vmid 0
XFE vdda 0 exc res_p vg vmid test low low low daerc_frontend
XCMP vdda 0 ib_cmp high vin vth vmid low low comp daerc_comparator
Vvin vin vmid 0
Ccomp comp 0 5f

.control
set num_threads=1
save v(vmid) v(vdda) v(xthr.hn) v(xthr.guard)

let worst = -1
let worst_guard = -1
let runs = 0

* no move, then 15 mV up and 15 mV down
foreach step 0 0.015 -0.015
  alterparam move = $step
  reset
  tran 1u 120.2m 0 50u

  let start = -10
  let finish = -10
  let held_start = -10
  let held_finish = -10
  let supply_before = -10
  let supply_start = -10
  * auto-zero taken at 100 us, the last count ending 120 ms later
  meas tran start find v(vmid) at=100u
  meas tran finish find v(vmid) at=120.1m
  meas tran held_start find v(xthr.hn) at=100u
  meas tran held_finish find v(xthr.hn) at=120.1m
  meas tran supply_before find v(vdda) at=40u
  meas tran supply_start find v(vdda) at=100u

  * guard error, GUARD - HN across the junction on HN, over the same window
  let guard_error = v(xthr.guard) - v(xthr.hn)
  let guard_high = -10
  let guard_low = 10
  meas tran guard_high max guard_error from=100u to=120.1m
  meas tran guard_low min guard_error from=100u to=120.1m

  set tplot = $curplot
  setplot const
  let v0 = {$tplot}.start
  let v1 = {$tplot}.finish
  let h0 = {$tplot}.held_start
  let h1 = {$tplot}.held_finish
  let s0 = {$tplot}.supply_before
  let s1 = {$tplot}.supply_start
  let g1 = {$tplot}.guard_high
  let g0 = {$tplot}.guard_low
  if v0 < -9 or v1 < -9 or h0 < -9 or h1 < -9 or s0 < -9 or s1 < -9 or g1 < -9 or g0 > 9
    echo "vmid_droop: a level was not measured with a move of $step V"
    quit 1
  end
  let moved = s1 - s0
  if abs(moved - ($step)) > 1m
    echo "vmid_droop: the supply moved $&moved V, not $step V"
    quit 1
  end

  let droop_uv = 1e6*(v1 - v0)
  let held_uv = 1e6*(h1 - h0)
  * C_p/C_int at code 1 is 3.2 pF / 0.15 pF
  let code1 = 1000*abs(v1 - v0)*3.2/0.15
  let guard_mv = 1000*max(abs(g1), abs(g0))
  let move_mv = 1000*$step
  echo "case move_mv $&move_mv vmid_droop_uv $&droop_uv held_droop_uv $&held_uv droop_mv_code1 $&code1 guard_error_mv $&guard_mv"
  if code1 > worst
    let worst = code1
  end
  if guard_mv > worst_guard
    let worst_guard = guard_mv
  end
  let runs = runs + 1
  destroy $tplot
end

if runs < 3
  echo "vmid_droop: only $&runs of 3 cases measured"
  quit 1
end
echo "droop_mv_code1 = $&worst"
echo "guard_error_mv = $&worst_guard"
.endc
.end
