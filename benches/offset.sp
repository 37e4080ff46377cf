DAERC comparator residual after auto-zero, offset before auto-zero and droop

.param vlevel = {vdd/2 + 0.06}
.param slope = 1e3
.param span = 0.01
.param below = 0.1
.param span2 = 0.03
.param tstep = 4.5u
.param tup = 5u
.param tdown = {tup + 2*span/slope + 0.2u}
.param thold = {tdown + 2*span/slope + 0.2u}
.param tup2 = {thold + 1m}
.param tdown2 = {tup2 + 2*span2/slope + 0.2u}
.param tend = {tdown2 + 2*span2/slope + 0.2u}
.csparam tup = {tup}
.csparam tdown = {tdown}
.csparam thold = {thold}
.csparam tup2 = {tup2}
.csparam tdown2 = {tdown2}
.csparam tend = {tend}

* The default gmin of 1 pS across every junction would discharge G2, which has one n+ junction,
* by about 7 mV over the hold at any corner and move the trip point by about -0.5 mV.
.option gmin=1e-15

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* bias, 10 uA sunk from IBIAS
ibias ibias 0 10u
ven en_src 0 {vdd}
ren en_src en 1k
* Bias and thresholds are not drawn, so the deck brings their schematics as fixture.
.include cells/daerc_bias.spice
.include cells/daerc_thresholds.spice
xbias vdda vssa ibias en ib_ota ib_hlp ib_cmp ib_thr daerc_bias
* stand-ins for the OTA and helper bias diodes
xdota ib_ota ib_ota vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdhlp ib_hlp ib_hlp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* thresholds at the 0 mV tap
vtap tap_src 0 0
rtap0 tap_src tap0 1k
rtap1 tap_src tap1 1k
xthr vdda vssa ib_thr en 0 tap0 tap1 vmid vth daerc_thresholds

* integrator output: 2 kOhm source, 0.3 pF of C_int and wiring
* settle, step below the stored level, ramp up through it, ramp down, hold 1 ms, repeat.
* The hold sits 100 mV below the stored level, where VOUT sits through every excitation and
* most of each Q ring-down: the preamp output is then at VDDA and C2 lifts G2 close to it.
* It returns 4.8 us before the second pair of ramps, time for the preamp to recover. Those
* ramps span +-30 mV, so a trip point that has moved well past the first pair's is still read.
vin vin_src 0 pwl(0 {vlevel} {tstep} {vlevel} {tstep+0.2u} {vlevel-span}
+ {tup} {vlevel-span} {tup+2*span/slope} {vlevel+span} {tdown} {vlevel+span}
+ {tdown+2*span/slope} {vlevel-span} {thold} {vlevel-span} {thold+0.2u} {vlevel-below}
+ {tup2-5u} {vlevel-below} {tup2-4.8u} {vlevel-span2} {tup2} {vlevel-span2}
+ {tup2+2*span2/slope} {vlevel+span2} {tdown2} {vlevel+span2}
+ {tdown2+2*span2/slope} {vlevel-span2})
rvin vin_src vin 2k
cvin vin 0 0.3p

* phiAZ for 128 clocks, phiAZ2 released 80 ns after it, 1 kOhm and 1 ns edges
vaz az_src 0 pwl(0 0 1u 0 1.001u {vdd} 3.56u {vdd} 3.561u 0)
raz az_src phiaz 1k
vaz2 az2_src 0 pwl(0 0 1u 0 1.001u {vdd} 3.64u {vdd} 3.641u 0)
raz2 az2_src phiaz2 1k

xcmp vdda vssa ib_cmp vdda vin vth vmid phiaz phiaz2 comp daerc_comparator
* sequencer input
ccomp comp 0 5f

.save v(vdda) v(vin) v(comp) v(vth) v(xcmp.a)

.control
set num_threads=1
tran 2n $&tend 0 20n
let half = 0.5*v(vdda)[0]
let stored = -1
let before = -1
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran stored find v(vin) at=3.5u
meas tran va find v(xcmp.a) at=3.5u
meas tran vt find v(vth) at=3.5u
meas tran t1 when v(comp)=half rise=1 from=$&tup
meas tran t2 when v(comp)=half fall=1 from=$&tdown
meas tran t3 when v(comp)=half rise=1 from=$&tup2
meas tran t4 when v(comp)=half fall=1 from=$&tdown2
if t1 < 0 or t2 < 0 or t3 < 0 or t4 < 0 or stored < 0
  echo "offset: a trip point was not found"
  quit 1
end
if t1 > tdown or t2 > thold or t3 > tdown2 or t4 > tend
  echo "offset: a trip is outside its ramp"
  quit 1
end
meas tran v1 find v(vin) at=t1
meas tran v2 find v(vin) at=t2
meas tran v3 find v(vin) at=t3
meas tran v4 find v(vin) at=t4
let up = 1000*(v1 - stored)
let down = 1000*(v2 - stored)
let up_hold = 1000*(v3 - stored)
let down_hold = 1000*(v4 - stored)
let worst = up
if abs(down) > abs(up)
  let worst = down
end
let droop = 0.5*(up_hold + down_hold) - 0.5*(up + down)
let offset = 1000*(va - vt)
echo "residual_up_mv = $&up"
echo "residual_down_mv = $&down"
echo "residual_hold_up_mv = $&up_hold"
echo "residual_hold_down_mv = $&down_hold"
echo "residual_mv = $&worst"
echo "droop_mv = $&droop"
echo "before_mv = $&offset"
.endc
.end
