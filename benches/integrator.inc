* Integrator fixture shared by the drift, release_offset and release_mismatch decks.
* A deck sets vos (forced OTA offset), trel (phi1d falls) and cb0 cb1 cb2 (C_int code).

* supplies and bias
Vdd vdda 0 {vdd}
Ib vdda ib 2.5u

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

* C_int bank
XCINT vdda 0 vg vout vmid c0 c1 c2 daerc_cint
Vc0 c0 0 {vdd*cb0}
Vc1 c1 0 {vdd*cb1}
Vc2 c2 0 {vdd*cb2}

* front end after phi1: clamp in phi1d, RES_P held, sensor mode
* The front end is not drawn, so the deck brings its schematic as part of the fixture.
.include cells/daerc_frontend.spice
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
