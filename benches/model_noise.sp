DAERC comparator noise at its input, auto-zero loop closed

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* bias, 10 uA sunk from IBIAS
ibias ibias 0 10u
ven en_src 0 {vdd}
ren en_src en 1k
.include cells/daerc_bias.spice
.include cells/daerc_thresholds.spice
xbias vdda vssa ibias en ib_ota ib_hlp ib_cmp ib_thr daerc_bias
xdota ib_ota ib_ota vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdhlp ib_hlp ib_hlp vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* thresholds at the 0 mV tap
vtap tap_src 0 0
rtap0 tap_src tap0 1k
rtap1 tap_src tap1 1k
xthr vdda vssa ib_thr en 0 tap0 tap1 vmid vth daerc_thresholds

* integrator output at VMID, 2 kOhm and 0.3 pF
vin vin_src 0 {vdd/2} ac 1
rvin vin_src vin 2k
cvin vin 0 0.3p

* both auto-zero phases held
vaz az_src 0 {vdd}
raz az_src phiaz 1k
vaz2 az2_src 0 {vdd}
raz2 az2_src phiaz2 1k

xcmp vdda vssa ib_cmp vdda vin vth vmid phiaz phiaz2 comp daerc_comparator
ccomp comp 0 5f

.control
set num_threads=1

* With the preamp in unity feedback its output noise is its input noise, from the pair,
* the mirror and the divider, band-limited by the loop. The open preamp that compares has
* less bandwidth than the closed loop, so this overstates the noise at a crossing.
noise v(xcmp.p) vin dec 20 10k 1g
let vn = onoise_total
echo "comparator_noise_v = $&vn"
.endc
.end
