DAERC comparator period error on the short case's ring-down

.param vlevel = {vdd/2 + 0.06}
.param fres = 1.000974e6
.param quality = 25
.param tstart = 5u
.param amplitude = 0.1415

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
* Quiet through auto-zero, then the short case's ring-down about the stored level. It starts
* two periods early at 141 mV, so the counted window opens near 110 mV and ends near 15 mV.
vin vin_src 0 sin({vlevel} {amplitude} {fres} {tstart} {3.14159265*fres/quality})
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

.save v(vdda) v(vin) v(comp)

* Tight tolerance: at the default reltol the edge times scatter by 1 to 2 ns, which is about
* 100 ppm on one edge's period error.
.options reltol=1e-5

.control
set num_threads=1
tran 1n 25u 0 1n
let half = 0.5*v(vdda)[0]
let period = 1/1.000974e6
let window = 6.75u
let stored = -1
meas tran stored find v(vin) at=3.5u
if stored < 0
  echo "comparator_ringdown: no stored level"
  quit 1
end

* count window of 16 periods from the trough before the third rising crossing
let rise_first_in = -1
let rise_last_in = -1
let rise_first_out = -1
let rise_last_out = -1
let fall_first_in = -1
let fall_last_in = -1
let fall_first_out = -1
let fall_last_out = -1
meas tran rise_first_in when v(vin)=stored rise=1 from=window
meas tran rise_last_in when v(vin)=stored rise=17 from=window
meas tran rise_first_out when v(comp)=half rise=1 from=window
meas tran rise_last_out when v(comp)=half rise=17 from=window
let window_fall = window + 0.5*period
meas tran fall_first_in when v(vin)=stored fall=1 from=window_fall
meas tran fall_last_in when v(vin)=stored fall=17 from=window_fall
meas tran fall_first_out when v(comp)=half fall=1 from=window_fall
meas tran fall_last_out when v(comp)=half fall=17 from=window_fall
if rise_first_in < 0 or rise_last_in < 0 or rise_first_out < 0 or rise_last_out < 0
  echo "comparator_ringdown: a rising crossing was not found"
  quit 1
end
if fall_first_in < 0 or fall_last_in < 0 or fall_first_out < 0 or fall_last_out < 0
  echo "comparator_ringdown: a falling crossing was not found"
  quit 1
end

* each edge must follow its own input crossing within a quarter period
let rise_delay_first = rise_first_out - rise_first_in
let rise_delay_last = rise_last_out - rise_last_in
let fall_delay_first = fall_first_out - fall_first_in
let fall_delay_last = fall_last_out - fall_last_in
if rise_delay_first < 0 or rise_delay_last < 0 or fall_delay_first < 0 or fall_delay_last < 0
  echo "comparator_ringdown: an edge leads its input crossing"
  quit 1
end
if rise_delay_first > 0.25*period or rise_delay_last > 0.25*period
  echo "comparator_ringdown: a rising edge is a quarter period late or was skipped"
  quit 1
end
if fall_delay_first > 0.25*period or fall_delay_last > 0.25*period
  echo "comparator_ringdown: a falling edge is a quarter period late or was skipped"
  quit 1
end

* amplitude at the window's ends
let peak_first = -1
let peak_last = -1
meas tran peak_first max v(vin) from=rise_first_in to=fall_first_in
let peak_from = rise_last_in - period
meas tran peak_last max v(vin) from=peak_from to=rise_last_in
if peak_first < 0 or peak_last < 0
  echo "comparator_ringdown: no peak in the window"
  quit 1
end
let amplitude_first_mv = 1000*(peak_first - stored)
let amplitude_last_mv = 1000*(peak_last - stored)

let rise_error = 1e6*((rise_last_out - rise_first_out)/(rise_last_in - rise_first_in) - 1)
let fall_error = 1e6*((fall_last_out - fall_first_out)/(fall_last_in - fall_first_in) - 1)
let mean_error = 0.5*(rise_error + fall_error)
let rise_delay_first_ns = 1e9*rise_delay_first
let rise_delay_last_ns = 1e9*rise_delay_last
let fall_delay_first_ns = 1e9*fall_delay_first
let fall_delay_last_ns = 1e9*fall_delay_last
echo "period_error_ppm = $&mean_error"
echo "rise_period_error_ppm = $&rise_error"
echo "fall_period_error_ppm = $&fall_error"
echo "rise_delay_first_ns = $&rise_delay_first_ns"
echo "rise_delay_last_ns = $&rise_delay_last_ns"
echo "fall_delay_first_ns = $&fall_delay_first_ns"
echo "fall_delay_last_ns = $&fall_delay_last_ns"
echo "amplitude_first_mv = $&amplitude_first_mv"
echo "amplitude_last_mv = $&amplitude_last_mv"
.endc
.end
