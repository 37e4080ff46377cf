* DAERC bias tree

.subckt daerc_bias VDDA VSSA IBIAS EN IB_OTA IB_HLP IB_CMP IB_THR

* enable
* 0.42/0.15 n, 0.84/0.15 p: minimum logic inverter, drives one gate
XMEN_N ENB EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMEN_P ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* EN low holds the mirror gates at VDDA so every branch is off; 2/0.15 pulls 0.3 pF up in a few ns
XMOFF PG EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input branch, low-voltage cascode
* 4/2 lvt: Vsg about 0.75 V at 10 uA, long L for 1% matching without the cascode
XM1 X1 PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4/0.5 lvt cascode: Vov about 0.1 V at 10 uA, keeps the output near 0.4 V from VDDA
XM2 PG IBIAS X1 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA x 30 kOhm = 0.3 V between mirror and cascode gates, one Vov plus 0.15 V margin
XRC PG IBIAS VSSA sky130_fd_pr__res_high_po w=0.69 l=60 mult=1

* outputs, each a copy of the input branch, 10 uA
XM3A XA PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4A IB_OTA IBIAS XA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3B XB PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4B IB_HLP IBIAS XB VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3C XC PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4C IB_CMP IBIAS XC VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* quarter copy for the VMID buffer, 2.5 uA
XM3D XD PG VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4D IB_THR IBIAS XD VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
Cw_pg PG VSSA 5f
Cw_ibias IBIAS VSSA 5f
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
