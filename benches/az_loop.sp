DAERC comparator auto-zero loop phase margin by Tian's method

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* bias, 10 uA sunk from IBIAS
ibias ibias 0 10u
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdda vssa ibias en ib_ota ib_hlp ib_cmp ib_thr daerc_bias
xdota ib_ota ib_ota vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdhlp ib_hlp ib_hlp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* thresholds at the 0 mV tap
vtap tap_src 0 0
rtap0 tap_src tap0 1k
rtap1 tap_src tap1 1k
xthr vdda vssa ib_thr en 0 tap0 tap1 vmid vth daerc_thresholds

* integrator output at 100 mV off VMID, 2 kOhm and 0.3 pF
vin vin_src 0 {vdd/2 + 0.1}
rvin vin_src vin 2k
cvin vin 0 0.3p

* both phases held in auto-zero
vaz az_src 0 {vdd}
raz az_src phiaz 1k
vaz2 az2_src 0 {vdd}
raz2 az2_src phiaz2 1k

* az_loop.py supplies daerc_comparator_probed, the cell with a 0 V source in series with
* the gates of XM2 (vprobe_az, A side first) and XMN1 (vprobe_cs, G2 side first)
xcmp vdda vssa ib_cmp vdda vin vth vmid phiaz phiaz2 comp daerc_comparator_probed
ccomp comp 0 5f

* current probes into the driven nodes
iaz 0 xcmp.a dc 0 ac 0
ics 0 xcmp.g2 dc 0 ac 0

.control
set num_threads=1

* preamp loop: voltage run, then current run
alter @v.xcmp.vprobe_az[acmag] = 1
ac dec 40 1k 10g
let tv = -v(xcmp.a)/v(xcmp.a_probe)
alter @v.xcmp.vprobe_az[acmag] = 0
alter @iaz[acmag] = 1
ac dec 40 1k 10g
let ip = i(v.xcmp.vprobe_az)
let ti = (1 - ip)/ip
alter @iaz[acmag] = 0
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = db(t)
let tph = 180/pi*cph(t)
let dc_gain = tmag[0]
meas ac fu when tmag=0 fall=1
meas ac phu find tph when tmag=0 fall=1
* phase taken modulo 360 into (-360, 0], since cph may start a turn away
let phu = phu - 360*floor(phu/360)
if phu > 0
  let phu = phu - 360
end
let pm = 180 + phu
echo "pm = $&pm"
echo "az_dc_gain_db = $&dc_gain"
echo "az_fu_mhz = $&fu"

* second-stage self-bias loop
alter @v.xcmp.vprobe_cs[acmag] = 1
ac dec 40 1k 10g
let tv2 = -v(xcmp.g2)/v(xcmp.g2_probe)
alter @v.xcmp.vprobe_cs[acmag] = 0
alter @ics[acmag] = 1
ac dec 40 1k 10g
let ip2 = i(v.xcmp.vprobe_cs)
let ti2 = (1 - ip2)/ip2
let t2 = (ac3.tv2*ti2 - 1)/(ac3.tv2 + ti2 + 2)
let t2mag = db(t2)
let t2ph = 180/pi*cph(t2)
meas ac fu2 when t2mag=0 fall=1
meas ac phu2 find t2ph when t2mag=0 fall=1
let phu2 = phu2 - 360*floor(phu2/360)
if phu2 > 0
  let phu2 = phu2 - 360
end
let cspm = 180 + phu2
echo "cs_pm = $&cspm"
.endc
.end
