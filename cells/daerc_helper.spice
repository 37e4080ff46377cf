* daerc_helper: precharge amplifier, VOUT against VMID into the OTA Miller node
.subckt daerc_helper VDDA VSSA IB EN PHI2 VOUT VMID XM

* bias from IB, 2 uA reference switched by EN
* The IB diode is five units of the XMR size, so the 1:5 ratio holds at every corner.
* A single 4/1 diode against a 0.8/1 copy gave only 1.46 uA at ss_cold (narrow-width Vt shift).
* XSB opens the 10 uA branch outside phi1d, so the bias tree's output stops in phi2.
* It sits on the drain side to keep the 1:5 ratio. An ideal bench source on IB lifts IB above
* VDDA until XSB conducts again, so such a bench still has a path while the switch is open.
XIEP en_b EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum inverter
XIEN en_b EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XSB IB en_b ibd VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 11, Vsg 0.9 V at ss_cold, about 40 mV at 10 uA
XMB1 ibd ibd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 10 uA over five units, 2 uA each
XMB2 ibd ibd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ as XMB1
XMB3 ibd ibd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ as XMB1
XMB4 ibd ibd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ as XMB1
XMB5 ibd ibd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ as XMB1
XMR nref ibd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ one unit, 2 uA
XSR pref EN nref VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, 50 mV drop at 2 uA
XMPR pref pref VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA at W/L 4, Vdsat about 0.12 V
XPU pref EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls the tail gates to VDDA while EN is low

* split tail, 2 uA per side
XMTA sa pref VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with XMPR, VSD 0.22 V at ss_cold against Vdsat 0.12 V
XMTB sb pref VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 with XMPR

* degenerated input pair, each device in its own well
XMA da VOUT sa sa sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 0.05 uA/um, weak inversion, gm 32 to 36 uS
XMBB db VMID sb sb sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XMA
XRD sa sb VSSA sky130_fd_pr__res_high_po_0p35 l=10.5 $ 11.4 kOhm, Gm = 35u/(1 + 35u x 5.7k) = 29 uS, 29u/(2 pi 0.2p) = 23 MHz at code 1

* current mirrors to XM
* L 1 keeps the mirror poles above 100 MHz. At L 2 they cost 11 deg of helper margin at ff_hot.
XNA da da VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA diode, 27 uS into 32 fF with the pair drain, pole 130 MHz
XNOA XM da VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 sink from XM
XNB db db VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA diode
XNX dx db VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 into the PMOS diode
XPX dx dx VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA diode, 18 uS into 20 fF, pole 145 MHz
XPO XM dx VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 source into XM

* hard off during PHI2
* Clamp the mirror gates so that no leftover current reaches XM while integrating.
XIP phi2_b PHI2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42 $ minimum inverter
XIN phi2_b PHI2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XCA da PHI2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, only discharges the diode gate
XCB db PHI2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, only discharges the diode gate
XCX dx phi2_b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, only charges the diode gate

.ends daerc_helper
