DAERC held VMID droop from auto-zero to the last count, with the VMID loads of the front end and comparator

* Longest interval the pins allow, auto-zero to the end of Q2's count:
*   DIV 500 at 50 MHz is 10 us a drive period
*   EXC_LEN = SETTLE_LEN = 7 is 16 x 2^7 = 2048 periods, 20.48 ms
*   frequency excitation, settle, Q1 excitation, settle, Q2 excitation: 5 x 20.48 = 102.4 ms
*   three counts: the frequency count ends within 2 x (64 + 4) = 136 periods (1.36 ms) and
*   each Q count ends 2 periods after its last edge, so 120 ms covers them with room to spare

Vdd vdda 0 {vdd}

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
XCMP vdda 0 ib_cmp vin vth vmid low low comp daerc_comparator
Vvin vin vmid 0
Ccomp comp 0 5f

.control
set num_threads=1
save v(vmid) v(xthr.hn) v(xthr.dmid)
tran 1u 120.2m 0 50u

let start = -10
let finish = -10
let held_start = -10
let held_finish = -10
* auto-zero taken at 100 us, the last count ending 120 ms later
meas tran start find v(vmid) at=100u
meas tran finish find v(vmid) at=120.1m
meas tran held_start find v(xthr.hn) at=100u
meas tran held_finish find v(xthr.hn) at=120.1m

set tplot = $curplot
setplot const
let v0 = {$tplot}.start
let v1 = {$tplot}.finish
let h0 = {$tplot}.held_start
let h1 = {$tplot}.held_finish
if v0 < -9 or v1 < -9 or h0 < -9 or h1 < -9
  echo "vmid_droop: a level was not measured"
  quit 1
end
let droop = v1 - v0
let droop_uv = 1e6*droop
let held_uv = 1e6*(h1 - h0)
* C_p/C_int at code 1 is 3.2 pF / 0.15 pF
let droop_code1 = 1000*abs(droop)*3.2/0.15
echo "vmid_droop_uv = $&droop_uv"
echo "held_droop_uv = $&held_uv"
echo "droop_mv_code1 = $&droop_code1"
.endc
.end
