* DAERC auto-zeroed comparator

.subckt daerc_comparator VDDA VSSA IB AON VIN VTH VMID PHIAZ PHIAZ2 COMP

* bias
* diode at 2.5 uA, a stack of four 4.6/2 fingers at the Vgs of the 4/2 tail at 10 uA
* A stack is weaker than its W/L, so a stack of four 4/2 fingers carries 2.13 uA there; 4.6 um
* fingers give 2.48 uA. A 1/2 diode put the comparator at 23.7 uA (narrow-width effect).
XMB1 b1 IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=4.6 l=2 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMB2 b2 IB b1 VSSA sky130_fd_pr__nfet_01v8 w=4.6 l=2 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMB3 b3 IB b2 VSSA sky130_fd_pr__nfet_01v8 w=4.6 l=2 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMB4 IB IB b3 VSSA sky130_fd_pr__nfet_01v8 w=4.6 l=2 ad=1.334 as=1.334 pd=9.78 ps=9.78
* 4/2 n tail, 4 times the diode, 10 uA
XMT TAIL IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/2 n, a quarter of the tail, 2.5 uA into the p diode
XMBP PBIAS IB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/1 lvt p diode, 2.5 uA
XMPD PBIAS PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/1 lvt p, 1:2, 5 uA loads of the gain stages
XMPL1 D2 PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPL2 D3 PBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* preamp
* 8/0.3 lvt pair: weak inversion at 5 uA, gm about 110 uS, Vgs 0.45 V leaves tail headroom at VMID 0.81 V
* Drawn as two 4 um fingers each in the order A B B A between dummies, one row with XM3/XM4 above it.
XM1 X VTH TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 P A TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4/0.5 lvt mirror: ro of 0.3 and 0.5 um devices gives a gain near 20, output pole near 30 MHz
* Drawn as two 2 um fingers each, in the same order as the pair.
XM3 X X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 P X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* offset storage
* 22.4 x 22.4 um MIM at 2 fF/um2 = 1 pF, top plate on A
XCAZ A VIN sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 mult=1
* 10 x 10 um MIM = 0.2 pF, top plate on G2
XC2 G2 P sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1

* sleep
* While AON is low A and G2 are held at VSSA through their own T-switch halves, whose middle
* nodes M and S are pulled down, and the shunts to VMID open. Pulls on A or G2 themselves would
* drain the stored offset while awake.
* P's half stays open, so P rests at VDDA: at VSSA the mirror's lvt output device leaked 98 nA
* at ff_hot. The second stage's switch closes both halves, which puts D2 at VSSA as well.
* 0.42/0.15 n, 0.84/0.15 p: drives two NORs and three pull-downs
XAI_N AONB AON VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAI_P AONB AON VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 0.42/1 n: about 4 pA at ff_hot with VMID across it while awake
XPM M AONB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPS S AONB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 0.42/0.15 n holds D3 low against the load's leakage, so COMP rests high
XPD3 D3 AONB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* phiAZ complements
* AZB and AZ switch P's half, AZAB = NOR(PHIAZ, AONB) and AZA switch A's half and the shunt,
* SBB = NOR(PHIAZ2, AONB) and SB the whole second-stage switch. While AON is high each pair
* switches as its inverter pair did.
* 0.42/0.15 n, 0.84/0.15 p inverters: each drives one to three small TG gates
* 2/0.15 series p in the NORs, hvt on AONB: 72 uA at ss_cold, as the 0.84/0.15 inverter.
* A standard 0.15 um p off with the rail across leaks 80 nA at ff_hot while asleep, hvt 30 pA.
XAZ1N AZB PHIAZ VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAZ1P AZB PHIAZ VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAZ2N AZ AZB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAZ2P AZ AZB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAA1N AZAB PHIAZ VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAA1M AZAB AONB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAA1T AZA_STACK AONB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAA1P AZAB PHIAZ AZA_STACK VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAA2N AZA AZAB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAA2P AZA AZAB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSB1N SBB PHIAZ2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB1M SBB AONB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB1T SB_STACK AONB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB1P SBB PHIAZ2 SB_STACK VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB2N SB SBB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB2P SB SBB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* T-switch, P to M to A, M to VMID when open
* lvt TGs: the nodes sit near VMID, 0.81 V at ss_cold, where standard devices do not turn on
* 0.42/0.15 n, 0.42/0.35 p: under 20 kOhm, which keeps the second loop pole above 100 MHz
* The outer pair sees a rail on P and is 1 um long to cut its DIBL leakage into VMID.
XTPN M AZ P VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTPP M AZB P VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTAN A AZA M VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTAP A AZAB M VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTMN M AZAB VMID VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTMP M AZA VMID VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage, self-biased during phiAZ2
* 1/0.25 n at 5 uA: gain about 15, output pole near 30 MHz
XMN1 D2 G2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* self-bias T-switch, G2 to S to D2, S to VMID when open
* A single TG here leaked about 1 nA at ff_hot once D2 went to a rail, so the middle node is
* held at VMID to keep both inner devices 0.6 V or more below threshold.
* The G2 half is an nfet alone. While the input sits below the threshold, P is at VDDA and C2
* lifts G2 to about VDDA - 0.2 V, where a pfet with its gate at VDDA conducts into S.
* 0.42/0.15 lvt n: G2 sits at XMN1's Vgs, 0.45 to 0.65 V, so its gate at VDDA leaves 0.3 V or
* more of overdrive at 1.62 V and about 4 kOhm, well under the 1 um D2 half.
* D2 half and VMID shunt: 0.42/0.15 n, 0.42/0.35 p lvt TGs as in the T-switch, 1 um long on D2
XTSN G2 SB S VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTDN S SB D2 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTDP S SBB D2 VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTVN S SBB VMID VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTVP S SB VMID VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* third stage, a replica of the second so it trips at the stored level of D2
XMN2 D3 D2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter
* 0.42/0.15 n, 0.84/0.15 p: drives the sequencer input and a short wire
XON COMP D3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOP COMP D3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends daerc_comparator
