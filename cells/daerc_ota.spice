* daerc_ota: two-stage Miller OTA of the integrator
.subckt daerc_ota VDDA VSSA IB INP INN OUT XM

* bias mirror, 10 uA per 6/2 unit of two 3 um fingers (nf=2, as drawn)
* The diode takes 2.5 uA, so it must carry half a finger's current at the units' Vgs. A stack is
* weaker than its W/L: at that Vgs a 3 um finger carries 5 uA, a stack of three 1.48 uA and a
* stack of four 1.09 uA, together 2.56 uA. Stacks of the same finger keep the ratio at every
* corner; a narrower diode of short fingers put the OTA at 92.9 uA.
XMBA1 ba1 IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of four
XMBA2 ba2 IB ba1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBA3 ba3 IB ba2 VSSA sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBA4 IB IB ba3 VSSA sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBB1 bb1 IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of three
XMBB2 bb2 IB bb1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMBB3 IB IB bb2 VSSA sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMT1 tail IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58 $ 4 units, 40 uA tail, gm3 98 uS puts the mirror pole above the crossover; each unit its own mismatch draw
XMT2 tail IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
XMT3 tail IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
XMT4 tail IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
XM7A OUT IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58 $ 4 units, 40 uA, Vdsat 0.16 V under the 0.25 V swing limit, L 2 for gain
XM7B OUT IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
XM7C OUT IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58
XM7D OUT IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.58

* input pair, drawn as 4 fingers of 10 um each
XM1 XM INP tail VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ WL 80 um2, 7.7 mV.um/sqrt(80) = 0.86 mV pair sigma; 0.5 uA/um, gm/Id 17, gm1 342 uS
XM2 mir INN tail VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matched to XM1

* mirror load, drawn as 2 fingers of 4 um each
XM3 mir mir VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L 2 for matching, 15.4 mV.um/4 x 98u/342u = 1.10 mV input-referred, 3 sigma with the pair 4.2 mV
XM4 XM mir VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal to XM3, since XM rests at the level of mir

* second stage
* XM6 is sized for a gate-source voltage equal to XM3's, not for equal W/L per current. At L 0.5
* the lvt threshold is about 0.2 V lower than at L 2, so XM6 runs at 5.2 times XM3's current per um.
XM6 OUT XM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=3.06 l=0.5 ad=0.887 as=0.887 pd=6.7 ps=6.7 $ 40 uA at 13 uA/um, VSG 0.88 V against XM3's 0.90 V at tt, gm6 0.17 mS, small gate load on XM

* Miller compensation
XRZ XM cz VSSA sky130_fd_pr__res_high_po_0p35 l=34 $ 97 squares, 32 kOhm: its pole with the ~60 fF on XM, 1/(2 pi Rz C_XM), sits near 80 MHz, above the code-7 crossover; LHP zero 1/(2 pi Cc (Rz - 1/gm6)) near 25 MHz
XCC cz OUT sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8 $ 2 fF/um2 x 117 um2 = 0.233 pF, 0.241 pF with its cz route, for gm1/Cc: the code-7 crossover in test mode falls from 31-42 to 28-38 MHz over corners and temperature, where the Rz pole costs less phase; top plate on cz, bottom plate and its substrate load on OUT
.ends daerc_ota
