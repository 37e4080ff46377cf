# Threshold design failures

In the first release no failure was met. The string drew 20.1 uA at tt, the tap ratio was 4.000 at every corner because the taps are whole units, and |Z| of VMID at 1 MHz was 3.38, 3.96 and 3.29 kOhm at tt, ss_cold and ff_hot. The ss_cold value sat at the 4 kOhm limit, so any cut in the MOS decoupling must be checked there first.

## Held VMID

VMID is now held during a measurement. A 400 kOhm + 400 kOhm sample divider gives VDDA/2 on DMID, the hold switch samples it onto C_H (4 pF MIM) while HOLD is low, and an NMOS-input follower (5 uA tail from IB) drives VMID from C_H into 47 pF of MOS decoupling on VSSA. The threshold string stays on while AON is high, with VMID as its midpoint, so T50 and T200 are still one and four units above VMID. AON low opens the power switches of the string and the divider, and IB stops with the bias tree, so the block draws 0.84 nA at ff_hot.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VOUT - VTH per mV of a VDDA step, code 1 (`supply_step`, extracted core) | 0.30 | 0.26 | 0.39 |
| VOUT - VTH per mV of 1 MHz ripple, code 1 (`supply_step`) | 0.10 | 0.09 | 0.12 |
| VMID per mV of a VDDA step (`supply_step`) | 0.018 | 0.017 | 0.020 |
| Held VMID droop over 120 ms times C_p/C_int (`vmid_droop`) | 0.07 mV | 0.02 mV | 0.33 mV |
| VMID within 0.1 mV after AON, block alone with IB at AON | 8.8 us | 10.5 us | 8.1 us |
| VMID minus VDDA/2, held | -3.2 mV | -5.2 mV | -1.4 mV |
| Supply current held, IB's 2.5 uA included | 9.9 uA | 9.0 uA | 10.8 uA |
| VMID output impedance at DC and at 1 MHz | 24.8 k, 3.31 k | 24.2 k, 3.34 k | 26.7 k, 3.30 k |
| VMID noise, 1 kHz to 10 MHz | 20 uV | | 21 uV |

The tap ratio over 20 fixed-seed samples is 3.9967 to 4.0126 at tt, and 4.000 without mismatch at every corner. The wake boost adds 10 uA to the tail while HOLD is low.

The following failures were met on the way.

**The string pulled the held VMID.** The first cut kept the string's 5.73/37.25 units with 35 kOhm each (1.41/151) and drove VMID from a 5 uA follower. A VDDA step moved VMID by 4.2% of the step, 0.87 mV per mV at the comparator at code 1, because the upper half pushes dV/R_upper into VMID against the follower's 1/gm of about 25 kOhm. The units are now 0.69/309 (147 kOhm, the same area), so the upper half is 2.6 MOhm and VMID moves by 1.8%. The string draws 0.34 uA.

**Wake took 14 us.** At 5 uA the follower slews the 47 pF at 0.1 V/us and then settles with a 1 us time constant. Four more tail copies switch in while HOLD is low, which brings VMID to 8 to 10.5 us from AON.

**The end of the boost landed on C_H.** When HOLD cut the boost, the tail node rose by about 40 mV and a 10/4 input pair coupled Cgs/C_H of it onto the held node, a hold step of +7.8 mV. A 4/2 pair cut it to 1.5 mV, and the delayed switch below removed the rest.

**The hold step relaxed through the switch junction.** The switch's p-well sits on DMID, so its junction on HN sees only HN - DMID. Near zero bias the kit's junction still conducts about 14 pS per 0.29 um2 of drain at ff_hot, and a 1.7 mV hold step relaxed by 1.2 mV within 120 ms, 25 mV at the comparator at code 1. The switch is now 0.42 um wide, C_H is 4 pF, and the switch opens slowly about 4 to 8 us after HOLD, once the boost step has returned through the divider. The hold step is 35 to 70 uV (the overlap charge below threshold), and the droop is 15 uV at ff_hot.

**At ss_cold the switch opened at once.** The switch has only about 0.15 V of overdrive at ss_cold, so a gate ramp that started at HOLD opened it within 1 us and kept 242 uV of the boost step. A current-starved delay (HDLY) now holds the gate high for about 3.5 us before the ramp starts.

**Standby leaked 278 nA at ff_hot.** Standard 0.15 um pfets leak about 50 nA per um of width at ff_hot with Vgs = 0, and the power switches and the tap decode had about 16 um of them. The power switches are now 0.5 um long and every 0.15 um pfet in the cell is hvt, which leaves 0.84 nA.

The noise of VMID is about twice the former string's kT/C on 53 pF (20 against 9 uV), which adds about 0.4 mV at the comparator at code 1 in quadrature with the integrator's noise. The kit models no gate leakage, so the droop figure leaves out the follower's gate current on HN.

**The drive kicked the held VMID.** During each excitation the drive's edges reach VMID through C_p and the clamp, about 6 mV steps on 47 pF at 0.5 MHz. The 5 uA follower recovered from them unevenly, so VMID left the clamp about 1.3 mV below its settled value and came back over several microseconds after the release, while the count ran. The integrator carries that about 22 times to VOUT at code 1, and the short case at ff_hot read its rising and falling periods at -2554 and +4109 ppm, 387 ppm from the model; one run there ended with ERR. A third tail copy (7.5 uA) brought the two edges to -1678 and +3139 ppm and the model agreement to 332 ppm at ff_hot (274 at tt), with the supply, droop, wake and standby rows unchanged within a few percent (`signoff sim` of `short`, `supply_step`, `vmid_droop`, `wake`, `standby` on a scratch configuration with this cell). A tail of 10 uA did better (308 ppm) but would have cost the integrating current its budget.

## Held chain for supply moves

The hold switch used to sit with its source and p-well on the live divider tap DMID, so a VDDA move after HOLD put 0.44 of the move across its junction on HN. At ff_hot that junction conducts 8.3 pS (measured on a 0.42/0.15 lvt switch with 1 mV across it), and a 15 mV move relaxed HN by 1.73 mV over 120 ms. The droop bench, now run with a +15 mV, a -15 mV and no move at 50 us, read 35.96 mV at code 1 against its 1 mV row.

HN is now the inner end of a held chain. Its switch has its source and p-well on GUARD (24 pF), GUARD's switch has them on OUTER (8.1 pF), and OUTER's switch on DBUF. All three switches share HGATE, so GUARD is held at the same moment as HN and nothing is driven onto it while HN's switch still conducts. While the chain samples, a 10 uA follower of DMID drives DBUF, so the chain's 40 pF settles within the wake although the divider is a 197 kOhm source. Once HGATE is low (HOFF), the follower is switched off and DBUF is taken from VMID. DBUF then sits the VMID follower's offset E away from the chain, with or without a supply move: 3.0 mV at ff_hot and -2.0 to 9.2 mV over 20 samples. That offset reaches HN only through OUTER's and GUARD's drift, about 1 uV over the hold.

The guard error below is the largest |GUARD - HN| from auto-zero to the end of the hold, worst of the three moves.

| Figure | tt | ss_cold | ff_hot | ff_hot, 20 samples |
|---|---|---|---|---|
| Droop at code 1, worst of three moves (`vmid_droop`) | 0.0064 mV | 0.0043 mV | 0.015 mV | 0.087 mV |
| Guard error (`vmid_droop`) | 0.012 mV | 0.016 mV | 0.016 mV | 0.072 mV |
| Wake (`wake`) | 9.9 us | 12.4 us | 9.6 us | |
| VOUT - VTH per mV of a VDDA step (`supply_step`) | 0.231 | 0.221 | 0.291 | |
| VOUT - VTH per mV of 1 MHz ripple (`supply_step`) | 0.112 | 0.101 | 0.119 | |

The tap ratio is unchanged (3.9903 to 4.0105 over 20 samples at each corner). The block's current while held rose by 6 nA at tt, its current during the wake by 9.3 uA while the follower runs, and its standby current at ff_hot from 0.84 to 1.40 nA (the block alone with IB open). GUARD and OUTER are MOS capacitors. The kit models no gate current for them (igcmod = igbmod = 0), so the figures leave it out.

The following failures were met on the way.

**A p-well on a held node leaks.** A p-well 1.1 V below its deep n-well passed 1.1 pA at ff_hot. The kit's pw2dn diode itself passes nothing at that bias, and the current is ngspice's gmin of 1 pS, so it is a conductance that looks like a current at a large bias. The deep n-wells of GUARD's and OUTER's p-wells are therefore tied to DBUF, where they see only E.

**The follower could not stay on at a low current.** The first cut kept the divider follower running at 0.31 uA after the hold, so that DBUF followed the live tap. Its offset moved by 6.3 mV when its tail fell from 7.5 to 0.31 uA, so DBUF stood 12.9 mV from the chain after a +15 mV move, four times the VMID follower's offset. Handing DBUF to VMID made E the follower offset alone, whatever the supply does.

**The follower's step leaked through the closing switches.** A plain inverter on HGATE ended the follower's boost when HGATE was still at 0.92 V at ff_hot, with the switches in weak inversion, and in a run at the default reltol about 0.08 mV of the step reached GUARD and HN. A weak 0.42/4 hvt pull-up now trips only once HGATE is near the n threshold. A 0.42/8 hvt pfet was tried first, but its ss bin has a negative PCLM, which ngspice rejects unless model checks are off (as signoff runs it).

**The chain's turn-off left GUARD off HN.** With three lvt switches on one gate and C_H at 4 pF, GUARD started up to 0.05 mV from HN in some samples. Part of that was the simulator (next note). With reltol = 1e-4, going from 4 to 8 pF on C_H, which halves both the turn-off step on HN and the junction's pull on it, brought the worst guard error over 20 samples from 0.072 to 0.055 mV and the worst droop from 0.27 to 0.075 mV. GUARD's own switch is a standard n, so it opens first and HN's lvt switch levels HN with GUARD for about 1 us before it opens. With GUARD's switch lvt as well, the worst guard error was 0.086 mV against 0.072 mV. A dummy switch on GUARD that was tried against the turn-off step is not needed.

**The default reltol hid the turn-off.** At ngspice's default reltol of 1e-3 and the bench's 50 us maximum step, the turn-off of one sample put 65 uV onto HN, and the step had to fall to 0.5 us before the result settled. With reltol = 1e-4 the 50 us step gives the 0.5 us answer, so the droop deck sets it.

**Wake took 20.9 us at ss_cold.** With standard 0.42/0.15 switches for OUTER and GUARD and a 7.5 uA follower, the chain settled with a 2.6 us time constant at ss_cold. OUTER's switch is lvt again, GUARD's is 1 um wide, the follower's tail is 10 uA and its output switch 2 um wide, which gives 12.4 us. A GUARD of 36 pF would bring the worst guard error from 0.072 to 0.057 mV but the wake to 14.8 us, so GUARD stays at 24 pF.
