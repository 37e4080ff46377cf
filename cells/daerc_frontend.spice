* daerc_frontend: excitation, hold and clamp switches, test-tone path and C_rep
.subckt daerc_frontend VDDA VSSA EXC RES_P VG VMID TEST PHI1 PHI1D TMODE

* local complements
XMI1_P phi1_b PHI1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1_N phi1_b PHI1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI1D_P phi1d_b PHI1D VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1D_N phi1d_b PHI1D VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMIT_P tmode_b TMODE VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIT_N tmode_b TMODE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TG_exc, EXC to RES_P in phi1
* EXC swings 0 to 100 mV behind 1 kOhm, so the NMOS carries it: 4/0.15 is about 150 Ohm there
XEXC_N EXC PHI1 RES_P VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XEXC_P EXC phi1_b RES_P VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TG_hold, RES_P to VSSA outside phi1
* RES_P sits at ground here, where a PMOS adds only capacitance, so the hold is one NMOS
XHOLD_N RES_P phi1_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TG_clamp, VG to VMID in phi1d
* about 300 Ohm at mid-rail, well below VMID's 4 kOhm at 1 MHz, so the drive current returns
* through VMID without a drop; injection of about 1 fC gives a few mV at VOUT, which the prime repeats
* Both bodies sit on VMID, the replica of the virtual ground. A junction from VG to the substrate
* or to a VDDA well leaked 19 pA at ff_hot, 127 uV/us at code 1; against VMID it sees only the OTA offset.
* The nfet is in a p-well isolated by deep n-well, which is tied to VDDA.
XCLP_N VG PHI1D VMID VMID sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLP_P VG phi1d_b VMID VMID sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* isolated p-well about 8 x 5 um (area in m2, as the diode model takes it)
XDCLP VMID VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=40e-12 perim=26e-6

* TEST path, TG then C_test 0.1 pF onto VG
XTST_N TEST TMODE test_sw VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTST_P TEST tmode_b test_sw VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 fF/um2 x (6.92 + 0.15)^2 um2 = 0.100 pF, top plate (c0) on VG
XCTEST VG test_sw sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* Ground the C_test plate outside test mode so that noise on the TEST pin never reaches VG.
XTGND_N test_sw tmode_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* C_rep, 3.2 pF onto VG in test mode
* four units of 2 fF/um2 x (19.85 + 0.15)^2 um2 = 0.800 pF, top plate (c0) on VG
* and the m3 bottom plate, with its substrate capacitance, on rep_bot
XCREP1 VG rep_bot sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCREP2 VG rep_bot sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCREP3 VG rep_bot sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
XCREP4 VG rep_bot sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* C_rep ground switch, T-switch at the ground end
* The switch sits at the ground end because a mid-rail TG in series with 3.2 pF cut C_rep off
* above 10 MHz at ss_cold and moved the OTA crossover. Two 40/0.15 nfets at full gate drive
* are about 20 Ohm each, a pole at 1/(2 pi 40 Ohm 3.2 pF) = 1.2 GHz.
* XREP_N1 and the park switch share an isolated p-well on rep_mid, which is VMID outside test
* mode and VSSA in it, so the junctions on rep_bot never leak into the virtual ground.
XREP_N1 rep_bot TMODE rep_mid rep_mid sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XREP_N2 rep_mid TMODE VSSA VSSA sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* isolated p-well about 44 x 4 um
XDREP rep_mid VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=180e-12 perim=100e-6

* C_rep parked outside test mode
* Any current into a floating rep_bot passes through C_rep into the virtual ground. A single
* off nfet leaks about 80 pA at ff_hot with rep_bot at mid-rail, and the floating plate was left
* at -0.2 V by the start-up step, whose junction current ramped VOUT by 7 mV/us. So rep_bot
* follows VG through a park switch, and rep_mid is held at VMID, which leaves XREP_N1 with only the
* OTA offset across it. The park switch carries no signal current, so a single low-Vt nfet
* serves: with its body on VMID it still has 0.25 V of overdrive at ss_cold. A pfet half would
* need a well on VDDA, whose junction is what leaked.
XPARK_N rep_bot tmode_b VG rep_mid sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRMID_N rep_mid tmode_b VMID VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRMID_P rep_mid TMODE VMID VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* estimated wire loads, removed when the layout replaces this cell
Cw_resp RES_P VSSA 20f
Cw_vg VG VSSA 15f
Cw_test test_sw VSSA 5f
Cw_rep rep_bot VSSA 10f
Cw_rep_mid rep_mid VSSA 5f
.ends daerc_frontend
