* DAERC threshold string and tap mux

.subckt daerc_thresholds VDDA VSSA IB AON HOLD TAP0 TAP1 VMID VTH

* bias input
XMIB IB IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* divider, equal units so T200 - T0 is exactly 4 units and T50 - T0 one
* 5.73/37.25 high_po units of 2.5 kOhm: 36 units give 90 kOhm, 20 uA at 1.8 V
* The units are 33 times the area of a 1/6.5 unit. At 1/6.5 the tap ratio spread 3.93 to 4.05
* over 20 mismatch samples (sigma 0.85%); the Q formula needs ln 4 within 0.5%.
XR1 N1 VSSA VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR2 N2 N1 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR3 N3 N2 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR4 N4 N3 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR5 N5 N4 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR6 N6 N5 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR7 N7 N6 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR8 N8 N7 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR9 N9 N8 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR10 N10 N9 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR11 N11 N10 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR12 N12 N11 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR13 N13 N12 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR14 N14 N13 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR15 N15 N14 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR16 N16 N15 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR17 N17 N16 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR18 VMID N17 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR19 T50 VMID VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR20 N20 T50 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR21 N21 N20 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR22 T200 N21 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR23 N23 T200 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR24 N24 N23 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR25 N25 N24 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR26 N26 N25 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR27 N27 N26 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR28 N28 N27 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR29 N29 N28 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR30 N30 N29 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR31 N31 N30 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR32 N32 N31 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR33 N33 N32 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR34 N34 N33 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR35 N35 N34 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1
XR36 VDDA N35 VSSA sky130_fd_pr__res_high_po w=5.73 l=37.25 mult=1

* wire loads along the string
Cw_n1 N1 VSSA 0.5f
Cw_n2 N2 VSSA 0.5f
Cw_n3 N3 VSSA 0.5f
Cw_n4 N4 VSSA 0.5f
Cw_n5 N5 VSSA 0.5f
Cw_n6 N6 VSSA 0.5f
Cw_n7 N7 VSSA 0.5f
Cw_n8 N8 VSSA 0.5f
Cw_n9 N9 VSSA 0.5f
Cw_n10 N10 VSSA 0.5f
Cw_n11 N11 VSSA 0.5f
Cw_n12 N12 VSSA 0.5f
Cw_n13 N13 VSSA 0.5f
Cw_n14 N14 VSSA 0.5f
Cw_n15 N15 VSSA 0.5f
Cw_n16 N16 VSSA 0.5f
Cw_n17 N17 VSSA 0.5f
Cw_n20 N20 VSSA 0.5f
Cw_n21 N21 VSSA 0.5f
Cw_n23 N23 VSSA 0.5f
Cw_n24 N24 VSSA 0.5f
Cw_n25 N25 VSSA 0.5f
Cw_n26 N26 VSSA 0.5f
Cw_n27 N27 VSSA 0.5f
Cw_n28 N28 VSSA 0.5f
Cw_n29 N29 VSSA 0.5f
Cw_n30 N30 VSSA 0.5f
Cw_n31 N31 VSSA 0.5f
Cw_n32 N32 VSSA 0.5f
Cw_n33 N33 VSSA 0.5f
Cw_n34 N34 VSSA 0.5f
Cw_n35 N35 VSSA 0.5f

* VMID decoupling
* 32 x 10/10 lvt n and p: 2 x 32 x 0.83 pF = 53 pF, 40 pF still left in moderate inversion at ss_cold
XCN VSSA VMID VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=32 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCP VDDA VMID VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=10 m=32 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tap decode
* 0.42/0.15 n, 0.84/0.15 p inverters, 1.68/0.15 series p in the NORs, all drive a TG gate pair
XI0N TAP0B TAP0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI0P TAP0B TAP0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI1N TAP1B TAP1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1P TAP1B TAP1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2N SEL2 TAP1B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P SEL2 TAP1B VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SEL0 = !TAP1 & !TAP0
XN0A SEL0 TAP1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN0B SEL0 TAP0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP0A S0M TAP1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XP0B SEL0 TAP0 S0M VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* SEL1 = !TAP1 & TAP0
XN1A SEL1 TAP1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1B SEL1 TAP0B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1A S1M TAP1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XP1B SEL1 TAP0B S1M VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* complements
XS0N SEL0B SEL0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS0P SEL0B SEL0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS1N SEL1B SEL1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1P SEL1B SEL1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* tap mux
* lvt TGs because the taps sit at 0.81 to 1.0 V, where standard devices barely turn on at ss_cold
* 1/0.15 n, 1/0.35 p: under 10 kOhm, small beside the 22 kOhm source
XT0N VTH SEL0 VMID VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT0P VTH SEL0B VMID VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1N VTH SEL1 T50 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1P VTH SEL1B T50 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2N VTH SEL2 T200 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2P VTH TAP1B T200 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
Cw_vmid VMID VSSA 20f
Cw_t50 T50 VSSA 3f
Cw_t200 T200 VSSA 3f
Cw_vth VTH VSSA 10f
Cw_sel0 SEL0 VSSA 1f
Cw_sel1 SEL1 VSSA 1f
Cw_sel2 SEL2 VSSA 1f
Cw_sel0b SEL0B VSSA 1f
Cw_sel1b SEL1B VSSA 1f
Cw_tap0b TAP0B VSSA 1f
Cw_tap1b TAP1B VSSA 1f

.ends daerc_thresholds
