* daerc_cint: C_int bank, 0.15 pF units in groups of 1, 2 and 4
.subckt daerc_cint VDDA VSSA VG VOUT VMID CINT0 CINT1 CINT2

* code decode, code 0 acts as code 1
* en1 = CINT0 | ~(CINT1 | CINT2)
XMNOR_P1 nor_mid CINT1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, 2x the n width against the hole mobility
XMNOR_P2 nor12 CINT2 nor_mid VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMNOR_P1
XMNOR_N1 nor12 CINT1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the decode only settles between measurements
XMNOR_N2 nor12 CINT2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMINV0_P cint0_b CINT0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter, p at 2x n
XMINV0_N cint0_b CINT0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMINV12_P or12 nor12 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XMINV12_N or12 nor12 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
* en1 = ~(cint0_b & or12)
XMNAND_P1 en1 cint0_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pair, same width as the inverters
XMNAND_P2 en1 or12 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMNAND_P1
XMNAND_N1 en1 cint0_b nand_mid VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two in series, 2x the minimum
XMNAND_N2 nand_mid or12 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMNAND_N1

* complements
XMEN1B_P en1_b en1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter, drives two switch gates of a few fF
XMEN1B_N en1_b en1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMEN2B_P en2_b CINT1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XMEN2B_N en2_b CINT1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter
XMEN4B_P en4_b CINT2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum inverter
XMEN4B_N en4_b CINT2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum inverter

* unit capacitors, 2 fF/um2 x (8.51 + 0.15)^2 um2 = 0.150 pF each
* Top plate (c0, capm) on VG and m3 bottom plate (c1) on the switched node, so the
* bottom plate's larger parasitic to the substrate loads VOUT or VMID, never the virtual ground.
XC1A VG bot1 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 0.150 pF unit
XC2A VG bot2 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 0.150 pF unit
XC2B VG bot2 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 0.150 pF unit
XC4A VG bot4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 0.150 pF unit
XC4B VG bot4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 0.150 pF unit
XC4C VG bot4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 0.150 pF unit
XC4D VG bot4 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 0.150 pF unit

* unit group switches, in series with C_int inside the OTA's feedback loop
* Low-Vt halves: at ss_cold (1.62 V, -20 C) a standard-Vt TG at mid-rail is nearly off
* (Vgs 0.81 V against Vt near 0.75 V) and its 10 to 20 kOhm cost the loop 30 deg.
* nfet_01v8_lvt 1/0.15 has Vt near 0.45 V, about 1.5 kOhm at ss_cold mid-rail;
* pfet_01v8_lvt needs L 0.35, so W 4.5 keeps the W/L of the old 2/0.15 half.
* The parking switches are low-Vt too. Standard-Vt ones are nearly off at ss_cold, the idle
* plates then float and VOUT couples through them onto VG (+13% on C at code 1).
XSW1_N VOUT en1 bot1 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.5 kOhm at ss_cold mid-rail, pole of 0.15 pF far above 200 MHz
XSW1_P VOUT en1_b bot1 VDDA sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.35 ad=1.3 as=1.3 pd=9.58 ps=9.58 $ W/L 13, the same W/L as a 2/0.15 half
XPK1_N VMID en1_b bot1 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ low Vt, so the idle plate is held at ss_cold mid-rail (about 3 kOhm)
XPK1_P VMID en1 bot1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low Vt half, L 0.35 is its minimum

* two-unit group, switch scaled with the capacitance to keep the same RC
XSW2_N VOUT CINT1 bot2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x XSW1_N for 2x the capacitance
XSW2_P VOUT en2_b bot2 VDDA sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.6 as=2.6 pd=18.58 ps=18.58 $ 2x XSW1_P
XPK2_N VMID en2_b bot2 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XPK1_N
XPK2_P VMID CINT1 bot2 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XPK1_P

* four-unit group
XSW4_N VOUT CINT2 bot4 VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x XSW1_N
XSW4_P VOUT en4_b bot4 VDDA sky130_fd_pr__pfet_01v8_lvt w=18 l=0.35 ad=5.2 as=5.2 pd=36.58 ps=36.58 $ 4x XSW1_P, drawn as four 4.5 um fingers
XPK4_N VMID en4_b bot4 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XPK1_N
XPK4_P VMID CINT2 bot4 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XPK1_P

.ends daerc_cint
