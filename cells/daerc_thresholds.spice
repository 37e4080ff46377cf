* DAERC threshold string, held VMID and tap mux

.subckt daerc_thresholds VDDA VSSA IB AON HOLD TAP0 TAP1 VMID VTH

* local logic
* 0.42/0.15 n, 0.84/0.15 p: each drives one or two small gates
XAI_N AONB AON VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAI_P AONB AON VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XHI_N HOLDB HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHI_P HOLDB HOLD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* string power switch
* 4/0.5 p, about 2 kOhm: 0.7 mV at the top of the string, 0.1% of T50. At L 0.15 the off
* switch leaked 150 nA at ff_hot.
XSWS STOP AONB VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* threshold string, equal units so T200 - VMID is exactly 4 units and T50 - VMID one
* 0.69/309 high_po units of 147 kOhm: 36 units draw 0.34 uA at 1.8 V.
* Each unit keeps the 213 um2 of the former 5.73/37.25 unit, which held the tap ratio to 0.2%.
* The units are this long because VMID is held while the string follows VDDA. A step dV pushes
* dV/R_upper into VMID, and the 2.9 MOhm upper part against the buffer's 25 kOhm output moves
* VMID by about 1% of dV.
* VMID sits 16 units up, at 0.44 VDDA like the sample divider, so T50 - VMID is (VDDA - VMID)/20,
* about VDDA/36.
XR1 N1 VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR2 N2 N1 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR3 N3 N2 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR4 N4 N3 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR5 N5 N4 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR6 N6 N5 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR7 N7 N6 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR8 N8 N7 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR9 N9 N8 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR10 N10 N9 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR11 N11 N10 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR12 N12 N11 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR13 N13 N12 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR14 N14 N13 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR15 N15 N14 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR16 VMID N15 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR17 T50 VMID VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR18 N18 T50 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR19 N19 N18 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR20 T200 N19 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR21 N21 T200 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR22 N22 N21 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR23 N23 N22 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR24 N24 N23 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR25 N25 N24 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR26 N26 N25 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR27 N27 N26 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR28 N28 N27 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR29 N29 N28 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR30 N30 N29 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR31 N31 N30 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR32 N32 N31 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR33 N33 N32 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR34 N34 N33 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR35 N35 N34 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1
XR36 STOP N35 VSSA sky130_fd_pr__res_high_po w=0.69 l=309 mult=1

* tap filters
* 1 pF MIM on each tap keeps their noise near kT/C (64 uV), since the T200 source is 460 kOhm
XCT50 T50 VSSA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCT200 T200 VSSA sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* sample divider, 0.44 VDDA through its own power switch
* VMID sits below mid-rail because the OTA's pfet output stage needs more headroom than its nfet
* sink: at 1.62 V and ss_cold it keeps 40 dB at 1 MHz over VMID +- 0.56 V only from about
* 0.43 to 0.45 VDDA (bench ota_swing).
* 0.35/448 and 0.35/352 high_po, 800 kOhm in all: 2.3 uA, 197 kOhm into the buffer gate
* 8/0.5 p, about 1 kOhm, lowers DMID by 0.7 mV
XSWD DTOP AONB VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRD1 DTOP DMID VSSA sky130_fd_pr__res_high_po w=0.35 l=448 mult=1
XRD2 DMID VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=352 mult=1

* divider buffer
* Drives the held chain below while it samples, so that its 40 pF settles within the wake
* although the divider is a 197 kOhm source. Once the chain is held (HOFF) it is switched off
* and DBUF is handed to VMID.
* Its offset is held with the chain and so shifts VMID, which is why the pair is large.
* 8/2 lvt pair, near weak inversion at 5 uA a side, gm about 120 uS
* 4/4 lvt p mirror
XSB1 SBD DMID STAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSB2 SBOUT SBOUT STAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSL1 SBD SBD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSL2 SBOUT SBD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four 1/2 copies of the IB diode, 10 uA: 40 pF slews at 0.25 V/us
XST1 SBOOST IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST2 SBOOST IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST3 SBOOST IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST4 SBOOST IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTS STAIL HOFFB SBOOST VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3 x 10/10 lvt n MOS capacitor, 2.2 pF: 120 uS / 2.2 pF crosses at 9 MHz, well below the
* mirror's pole near 40 MHz
XCSB VSSA SBOUT VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=3 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DBUF from the buffer while sampling, from VMID once held
* The buffer cannot stay on at a low current, because its offset moves by about 6 mV between
* 10 and 0.3 uA and DBUF would step away from the held level. VMID differs from the held level
* by the follower's offset alone, whatever the supply does after the hold.
* 2/0.15 and 1/0.15 lvt n, about 2.5 and 5 kOhm
XDS1 SBOUT HOFFB DBUF VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDS2 VMID HOFF DBUF VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* held chain: DBUF, OUTER, GUARD, HN
* Each switch's outer node and isolated p-well are the next held node out, so the junction on HN
* sees only GUARD - HN and the one on GUARD only OUTER - GUARD. Nothing is driven onto GUARD:
* it is held by the same gate as HN, so the chain breaks before anything guards it.
* Junctions measured at ff_hot: 8.3 pS for a 0.42 um switch, 14 pS for a 1 um one, and 1 pS for a
* p-well against its deep n-well, which is ngspice's gmin and so a current if the bias is large.
* Held, DBUF sits E away from the chain, the follower's offset: 3.0 mV at ff_hot and -2.0 to
* 9.2 mV over 20 samples, with or without a supply move. The drift reaches HN through two
* integrations:
*   OUTER: 9.3 pS x E / 8.1 pF, 0.42 mV after 120 ms at E = 3 mV
*   GUARD: 1 pS x E plus 14 pS x (OUTER - GUARD) on 24 pF, 24 uV after 120 ms
*   HN:    8.3 pS / 8 pF x 10 uV mean x 120 ms, about 1 uV
* Both deep n-wells of GUARD and OUTER sit on DBUF, not on VDDA, where 1.1 V across gmin would
* take 1.1 pA off GUARD.
* GUARD's own switch XSH2 is a standard n, so it opens first on HGATE's ramp and the lvt XSH1
* still levels HN with GUARD for about 1 us after GUARD is cut off. With one flavour, threshold
* mismatch sets the order. XSH3 is lvt for the wake; when OUTER is cut off does not matter.
* 0.42/0.15 lvt n, about 10 kOhm at ss_cold; 1/0.15 n, about 6 kOhm
XSH3 OUTER HGATE DBUF DBUF sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSH2 GUARD HGATE OUTER OUTER sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSH1 HN HGATE GUARD GUARD sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* isolated p-wells about 3 x 3 um, the first in a deep n-well on VDDA, the others in one on DBUF
XDW3 DBUF VDDA sky130_fd_pr__model__parasitic__diode_pw2dn area=9e-12 perim=12e-6
XDW2 OUTER DBUF sky130_fd_pr__model__parasitic__diode_pw2dn area=9e-12 perim=12e-6
XDW1 GUARD DBUF sky130_fd_pr__model__parasitic__diode_pw2dn area=9e-12 perim=12e-6
XDNW VSSA DBUF sky130_fd_pr__model__parasitic__diode_ps2dn area=60e-12 perim=32e-6
* 11 x 10/10 lvt n MOS capacitor, 8.1 pF
XCOUT VSSA OUTER VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=11 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 32 x 10/10 lvt n MOS capacitor, 24 pF
* The kit models no gate current (igcmod = igbmod = 0). A 4.1 nm oxide at 0.9 V should tunnel far
* below the femtoamps above, but silicon data would have to confirm it.
XCGD VSSA GUARD VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=32 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2 fF/um2 x (63.1 + 0.15)^2 um2 = 8.0 pF, top plate on HN
* 8 pF rather than 4: the turn-off step between HN and GUARD and the junction's pull both halve
XCH HN VSSA sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1

* hold switch gate, a delay and then a ramp
* At ss_cold the switch has only about 0.15 V of overdrive, so a ramp that starts at HOLD opens it
* within a microsecond, while the boost's offset step is still coupling into HN. HDLY first
* discharges 0.9 pF with 0.26 uA, which keeps the switch fully on for about 3.5 us. HGATE then
* falls at 0.16 V/us, so the switches open through a slow edge and their channel charge returns
* through the buffer. HOFF follows about 10 us after HOLD at every corner.
XHDP HDLY HOLD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHDN HDLY HOLD HDS VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/8 n from the IB diode, (0.42/8)/(1/2) x 2.5 uA = 0.26 uA
XHDI HDS IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 10/12 lvt n MOS capacitor, about 0.9 pF above threshold
XCHD VSSA HDLY VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.42/1 inverter, long to limit its current while HDLY passes slowly through mid-rail
XHDIN HRUN HDLY VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHDIP HRUN HDLY VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

XHGP HGATE HOLD VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XHGN HGATE HRUN HGS VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.26 uA as above
XHGI HGS IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 10/20 lvt n MOS capacitor, about 1.6 pF above threshold
XCHG VSSA HGATE VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* chain held, HGATE below the n threshold
* A weak 0.42/4 hvt p against a 0.42/0.15 n trips once HGATE is near the n threshold, when every
* switch of the chain has been off for microseconds. The buffer's boost must not end earlier,
* because its output steps by several mV and a switch in weak inversion passes part of it on.
XOFN HOFF HGATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOFP HOFF HGATE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOBN HOFFB HOFF VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOBP HOFFB HOFF VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* VMID buffer, NMOS-input follower
* IB diode 1/2 n at 2.5 uA, three 1/2 copies make a 7.5 uA tail
* At 5 uA the drive kicks through the clamp left VMID 1.3 mV low at each release, and its
* slow recovery during the count skewed the two edges of the short case at ff_hot.
XMIB IB IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1 TAIL IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 TAIL IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT7 TAIL IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wake boost, four more copies while HOLD is low
* At 5 uA the follower slews 47 pF at 0.1 V/us and settles with a 1 us time constant, which put
* VMID 14 us from AON. 15 uA brings that to 8 to 10.5 us. The offset step of about 2 mV when the
* boost ends settles in a few microseconds, long before auto-zero.
XMT3 TBOOST IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 TBOOST IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT5 TBOOST IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT6 TBOOST IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/0.15 n, about 1 kOhm, 10 mV at 10 uA
XMTS TAIL HOLDB TBOOST VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 4/2 lvt pair in moderate inversion, gm about 40 uS each at 2.5 uA, so 1/gm about 25 kOhm
* Its gate capacitance is kept small because the tail node jumps when the boost ends, and
* about Cgs/C_H of that jump stays on C_H.
XMP1 BD HN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 VMID VMID TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8/8 lvt p mirror: a VDDA step changes the drain voltage of XML2 and XMP1 and reaches VMID
* as 1/(gm ro), so both are long
XML1 BD BD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XML2 VMID BD VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VMID decoupling, all on VSSA
* 64 x 10/10 lvt n at 0.74 pF each with 0.81 V on the gate: 47 pF, 3.3 kOhm at 1 MHz
XCN VSSA VMID VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=10 m=64 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tap decode
* 0.42/0.15 n, 0.84/0.15 p inverters, 1.68/0.15 series p in the NORs, all drive a TG gate pair
* Every 0.15 um p in this cell is hvt: a standard one leaks about 50 nA/um at ff_hot while AON is low.
XI0N TAP0B TAP0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI0P TAP0B TAP0 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI1N TAP1B TAP1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1P TAP1B TAP1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2N SEL2 TAP1B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P SEL2 TAP1B VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SEL0 = !TAP1 & !TAP0
XN0A SEL0 TAP1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN0B SEL0 TAP0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP0A S0M TAP1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XP0B SEL0 TAP0 S0M VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* SEL1 = !TAP1 & TAP0
XN1A SEL1 TAP1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1B SEL1 TAP0B VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1A S1M TAP1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XP1B SEL1 TAP0B S1M VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* complements
XS0N SEL0B SEL0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS0P SEL0B SEL0 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS1N SEL1B SEL1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1P SEL1B SEL1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* tap mux
* lvt TGs because the taps sit at 0.81 to 1.0 V, where standard devices barely turn on at ss_cold
* 1/0.15 n, 1/0.35 p: under 10 kOhm, small beside the 140 to 460 kOhm taps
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
Cw_stop STOP VSSA 2f
Cw_dtop DTOP VSSA 2f
Cw_dmid DMID VSSA 5f
Cw_hn HN VSSA 5f
Cw_guard GUARD VSSA 5f
Cw_outer OUTER VSSA 5f
Cw_dbuf DBUF VSSA 5f
Cw_sbout SBOUT VSSA 2f
Cw_sbd SBD VSSA 2f
Cw_stail STAIL VSSA 2f
Cw_sboost SBOOST VSSA 1f
Cw_hoff HOFF VSSA 1f
Cw_hoffb HOFFB VSSA 1f
Cw_tail TAIL VSSA 3f
Cw_tboost TBOOST VSSA 1f
Cw_bd BD VSSA 3f
Cw_aonb AONB VSSA 1f
Cw_holdb HOLDB VSSA 1f
Cw_hgate HGATE VSSA 2f
Cw_hgs HGS VSSA 1f
Cw_hdly HDLY VSSA 2f
Cw_hds HDS VSSA 1f
Cw_hrun HRUN VSSA 1f
Cw_sel0 SEL0 VSSA 1f
Cw_sel1 SEL1 VSSA 1f
Cw_sel2 SEL2 VSSA 1f
Cw_sel0b SEL0B VSSA 1f
Cw_sel1b SEL1B VSSA 1f
Cw_tap0b TAP0B VSSA 1f
Cw_tap1b TAP1B VSSA 1f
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
Cw_n18 N18 VSSA 0.5f
Cw_n19 N19 VSSA 0.5f
Cw_n21 N21 VSSA 0.5f
Cw_n22 N22 VSSA 0.5f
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

.ends daerc_thresholds
