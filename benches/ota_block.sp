OTA open-loop gain, bandwidth and supply current

* supplies and bias
Vdd vdda 0 {vdd}
Vssa vssa 0 0
Ib vdda ib 2.5u
Vmid vmid 0 {vdd/2}

XOTA vdda vssa ib vmid inn vout xm daerc_ota
XHLP vdda vssa ibh 0 vdda vout vmid xm daerc_helper
Ibh vdda ibh 10u

* DC feedback only, open above 1 Hz
Rdc vout inn 1g
Cdc inn vin 1u
Vin vin vmid dc 0 ac 1

* load as in the integrator at code 7, C_AZ and C_int in series with C_p
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5

.control
set num_threads=1
op
* the bias inputs (2.5 uA for the OTA, 10 uA for the helper) are the bias block's current
let idd_ua = -i(vdd)*1e6 - 12.5
echo "idd_ua = $&idd_ua"
print v(vout) v(xm) v(xota.tail) v(xota.mir)
ac dec 40 1 3g
let a = v(vout)/v(vin)
let amag = mag(a)
let aph = 180/pi*cph(a)
let fu = -1
let a1 = -1
let a0 = -1
meas ac fu when amag=1 fall=1
meas ac a1 find amag at=1e6
meas ac a0 find amag at=10
meas ac phu find aph at=fu
if fu < 0
  echo "ota_block: no unity-gain crossing"
  quit 1
end
if a1 < 0
  echo "ota_block: no 1 MHz gain"
  quit 1
end
let fu_mhz = fu/1e6
let a0_db = 20*log10(a0)
let gain_1mhz_db = 20*log10(a1)
echo "a0_db = $&a0_db"
echo "fu_mhz = $&fu_mhz"
echo "gain_1mhz_db = $&gain_1mhz_db"
echo "phase at fu $&phu"
.endc
.end
