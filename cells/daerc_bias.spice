* DAERC bias tree

.subckt daerc_bias VDDA VSSA IBIAS EN IB_OTA IB_HLP IB_CMP IB_THR

* enable
* 0.42/0.15 n, 0.84/0.15 p: minimum logic inverter, drives one gate
XMEN_N ENB EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEN_P ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* EN low holds the mirror gates at VDDA so every branch is off; 2/0.15 pulls 0.3 pF up in a few ns
XMOFF PG EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input branch, low-voltage cascode
* Every branch is built from one 1/2 lvt unit and its 1/0.5 cascode, so the ratios hold
* at every corner. A single 1/2 copy of a 4/2 diode gave 2.44 to 2.89 uA over the corners.
* 4 x 1/2 lvt: Vsg 0.8 to 1.0 V at 10 uA, long L for matching
* 4 x 1/0.5 lvt cascode: Vov about 0.1 V at 10 uA, keeps each output within 0.5 V of VDDA
XM1_1 X1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_2 X1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_3 X1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1_4 X1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_1 PG IBIAS X1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_2 PG IBIAS X1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_3 PG IBIAS X1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2_4 PG IBIAS X1 VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 uA x 30 kOhm = 0.3 V between mirror and cascode gates, one Vov plus 0.15 V margin
XRC PG RB VSSA sky130_fd_pr__res_high_po w=0.69 l=60 mult=1
* The external sink stays connected while EN is low, so the input branch opens here.
* Otherwise it pulls its 10 uA from VDDA through XMOFF and XRC.
* 1/0.15: IBIAS sits at 0.3 to 0.9 V, so Vgs is 1.1 V or more; under 3 kOhm, 30 mV at 10 uA
XMSW RB EN IBIAS VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA, one unit, 2.5 uA into a diode four times as long as its copies
XM3A_1 XA PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4A_1 IB_OTA IBIAS XA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* helper, four units, 10 uA
XM3B_1 XB PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3B_2 XB PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3B_3 XB PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3B_4 XB PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B_1 IB_HLP IBIAS XB VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B_2 IB_HLP IBIAS XB VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B_3 IB_HLP IBIAS XB VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B_4 IB_HLP IBIAS XB VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator, one unit, 2.5 uA, as the OTA
XM3C_1 XC PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4C_1 IB_CMP IBIAS XC VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VMID buffer, one unit, 2.5 uA
XM3D_1 XD PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4D_1 IB_THR IBIAS XD VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
Cw_pg PG VSSA 5f
Cw_ibias IBIAS VSSA 5f
Cw_rb RB VSSA 1f
Cw_x1 X1 VSSA 1f
Cw_xa XA VSSA 1f
Cw_xb XB VSSA 1f
Cw_xc XC VSSA 1f
Cw_ota IB_OTA VSSA 10f
Cw_hlp IB_HLP VSSA 10f
Cw_cmp IB_CMP VSSA 10f
Cw_xd XD VSSA 1f
Cw_thr IB_THR VSSA 10f
Cw_enb ENB VSSA 1f

.ends daerc_bias
