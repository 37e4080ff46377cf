# Comparator design failures

## Second-stage trip point leaked away at ff_hot
With a single lvt TG from G2 to D2, the residual showed 2.3 mV of hysteresis and the droop bench gave -2 mV at ff_hot. Once D2 went to a rail, the off PMOS of the TG sat only 20 mV from conduction and charged C2 at about 1 nA. The self-bias switch became a T-switch like the one on A, with its middle node held at VMID when open, so both inner devices sit at least 0.6 V below threshold.

## Outer T-switch devices pulled VMID
After that fix VMID still rose by 1.4 mV whenever D2 or P sat near a rail, because the 0.15 um and 0.35 um outer devices leaked tens of nA into VMID through DIBL at ff_hot. The outer devices on P and D2 are now 1 um long, and VMID stays within 0.1 mV.

## Preamp gain too low at ff_hot
The first preamp (0.15 um pair, 0.35 um mirror) had a gain of 6.7 at ff_hot, so the offset stored during auto-zero was 104 mV and every leak on G2 counted almost in full at the input. The pair is now 0.3 um and the mirror 0.5 um, which gives a gain near 27 and 24 mV of stored offset at ff_hot.

## Loop probe could not be placed from a plain deck
The auto-zero loop closes inside the cell, and ngspice's `.probe` only reaches top-level instances. The loop bench therefore runs through a short script that copies the comparator from the signoff netlist with 0 V probes at the gates of XM2 and XMN1.

## Pair dummies survived LVS
The first layout tied the dummy fingers at the ends of the pair and the mirror to VSSA and VDDA by their gates, with source and drain on X. The comparison drops only devices whose drain, gate and source sit on one net, so it counted one extra lvt device of each type and put X in the wrong group. Each dummy gate now goes to X as well, so the dummies stay off with no gate-source voltage and are dropped.

## Via enclosure on two adjacent sides
The stub pads first gave the extra 0.03 um of metal around a via in one direction only. Both decks want 0.085 um on two adjacent sides of every via (m2.5 and via.5a), so each source and drain pad now extends outward from the device and at both ends of the via, and the tracks are 0.32 um wide.

## Landings of one net too close
Where a PMOS and an NMOS strip of the same net line up, as the drains of XMPL1 and XMN1 do, their two landings on the track were 0.12 um apart and broke the m2 spacing. They are now joined into one pad.

## Top-plate via too near the bottom plate
The first via3 from the top plates of C_AZ and C2 stood 0.38 um above the m3 bottom plate, which breaks the MIM spacing to other m3 (capm.11, 1.34 um). It now stands 1.9 um above the plate and the m4 strap runs down onto the top plate.

## Period error grew with the drawn comparator
The short case's period error at tt went from 305 ppm with the schematic core to 859 ppm with the drawn core. Swapping the comparator alone accounts for it: with the OTA, helper and C_int bank extracted, the short case gave 314 ppm with the schematic comparator and 846 ppm with the extracted one (both at reltol 1e-4). On the ring-down bench, which drives the comparator alone with the short case's decaying sinusoid, the extracted cell gives 321 ppm against 123 ppm on the schematic at tt, so the rest comes from the cell's effect on the circuit around it. Two causes were found; the layout change at the end of this note mends part of the second.

The first is wire capacitance on the second and third stages. Removing only the extracted capacitors on D2 and D3 brings the ring-down bench back to 116 ppm. About half of the growth is in the couplings that the next stage's gain multiplies: D2 to D3 (0.83 fF), D2 to G2 (0.53 fF) and D3 to COMP (0.34 fF). Capacitance on P adds 4 ns of delay but hardly changes how the delay drifts with slope.

The second is charge kicked into VMID. After auto-zero the middle nodes M and S of the two T-switches sit on VMID through their own TGs, and the extraction couples M to P and A and S to G2 and D2 by 1.2 to 1.5 fF each. Most of that was expected from the switch columns, where the N and P devices' stubs of both nets join into two m2 lines side by side across the whole middle channel. Every comparator edge then moves VMID by 57 uV peak to peak against 11 uV on the schematic. The integrator carries a VMID step to VOUT with its noise gain (about 22 at CINT = 1), while VTH follows it only once, so the comparator sees about 1 mV of hysteresis that decays with VMID's 0.9 us time constant. It delays both edges more as the ring-down slows, so it does not cancel in the two-edge mean. A diagnostic deck with that gain on VMID (an ideal stand-in, not kept) gave 512 ppm extracted and 128 ppm on the schematic, and 341 ppm with the couplings of M and S removed.

The fix belongs in the layout. No static track spans the columns of the second and third stages in the middle channel, so D2, D3, G2 and COMP need either more space between them or a VSSA track between them there. The T-switch columns should not run both nets across the channel, for example by landing M and S on short tracks next to the switch rows. The extraction does not say which shape each coupling comes from, so each change must be checked on the extracted netlist.

The layout now keeps M and S off the middle channel: each has a short track by each device row, joined by one m2 bar beside its VMID switch, and A, P, G2, D2, D3, COMP, M, S and VMID never sit on neighbouring tracks where they overlap (the script stops if two tracks of one height overlap). Shield tracks between them were tried first and added more load on D2 and D3 than the coupling they removed. With this layout the comparator configuration still ends SIGNOFF PASS (residual -0.40 to -0.19 mV over 20 samples, `signoff run signoff/daerc_comparator.toml`), the ring-down bench gives 247, 258 and 230 ppm at tt, ss_cold and ff_hot (`signoff sim signoff/daerc_comparator.toml comparator_ringdown`, extracted comparator; it was 321 ppm at tt), and the auto-zero loop's phase margin at ss_cold rose from 50.4 to 62.1 degrees (`az_loop`, extracted comparator). The wire capacitance on D2 and D3 stays; it is the rest of the gap to the schematic's 123 ppm. In the whole circuit with the drawn core, the short case's period error went from 859, 878 and 915 ppm to 671, 690 and 715 ppm at tt, ss_cold and ff_hot (`signoff sim signoff/daerc.toml short`, extracted core, each corner alone). The ring-down bench is now a stretch row against the plan's 500 ppm budget for the comparator's delay drift.

## Quarter-current diode copied 16% high
With its reference cut from 10 to 2.5 uA, the comparator's diode needs a quarter of the tail's W/L. A stack of four 4/2 fingers (4/8) made the tail 11.1 uA and the PBIAS branch 2.53 uA at tt, against 9.50 and 2.16 uA before, because a stack is weaker than its W/L (see the same failure in `doc/failures/ota.md`). A single 4/8 device misses the other way. The diode is now a stack of four 4.6/2 fingers. 4.6 um is close enough to the tail's 4 um that the narrow-width shift stays small.

The copied currents, from a scratch deck with the bias tree and both blocks on schematics (OTA as a follower at 0.44 VDDA, comparator held in auto-zero), before and after the change:

| Copy | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA tail, uA | 38.08 to 37.18 (-2.4%) | 35.28 to 34.36 (-2.6%) | 39.23 to 38.52 (-1.8%) |
| OTA output sink, uA | 40.27 to 39.21 (-2.6%) | 39.86 to 38.52 (-3.4%) | 40.81 to 40.01 (-2.0%) |
| Comparator tail, uA | 9.50 to 9.57 (+0.7%) | 8.35 to 8.23 (-1.4%) | 9.82 to 10.13 (+3.1%) |
| Comparator PBIAS branch, uA | 2.16 to 2.18 (+0.7%) | 1.88 to 1.84 (-1.9%) | 2.50 to 2.58 (+3.0%) |

## COMP flipped while the core slept
With AON low the comparator's bias is zero and VMID falls towards VSSA, so A and G2 were left floating on C_AZ and C2 and drifted with their junction leakage. We reproduced it on the former cell with the standby bench stretched to a 50 ms sleep at ff_hot (extracted comparator, 5 us largest step). G2 went from 1.12 V shortly after AON fell to 0.05 V, D3 fell through mid-rail at 9.29 ms and D2 rose through it at 9.72 ms, the VDDA current peaked at 38.5 uA and stayed above 1 uA for 29 us, and COMP rose at 9.29 ms. That was one COMP edge after AON's fall plus 1 us. The review had measured 1.09 V, 39.2 uA and 37 us on the same case.

Pull devices on A or G2 would have fixed the sleep and spoilt the hold. The budget of 1 mV/ms at ff_hot allows about 1 pA on A and 4 pA on G2, while a switch with a rail across it leaks about 1 nA there. The cell therefore takes AON and defines A and G2 through the T-switches it already has:

| Node asleep | Held by | Level |
|---|---|---|
| M, A | A's half of the T-switch closed, M pulled down (XPM) | VSSA |
| P | P's half open, the mirror's leakage | near VDDA |
| S, G2, D2 | both halves closed, S pulled down (XPS) | VSSA |
| D3 | XPD3 | VSSA |
| COMP | the output inverter | VDDA |

While AON is low the shunts from M and S to VMID are open, so VMID is not dragged down and decays as before. A's half and the shunt take their gates from a NOR of PHIAZ and AONB and its inverter, the second stage's switch from a NOR of PHIAZ2 and AONB. While AON is high every switch sees the same levels and the same number of gate delays as before, and only the pull-downs on M, S and D3 are added. They are off then, with at most VMID across the first two, and leak about 4 pA at ff_hot. The NORs' series p devices are 2/0.15, with the one on AONB hvt, because a standard 0.15 um p off with the rail across it leaks 80 nA at ff_hot while asleep.

Two first tries leaked too much. With P's half closed as well, P sat at VSSA and the mirror's lvt output device leaked 98 nA at ff_hot. With M pulled up to VDDA instead, the lvt p of the shunt had VDDA against a sleeping VMID across it and leaked 310 nA. Both figures come from an operating point of the schematic cell asleep at ff_hot, which now draws 52 nA, 37 nA of it through XAZ2P as before.

With the redrawn cell (extracted) the standby bench counts 0 COMP edges from 1 us after AON falls to the end of the 50 ms sleep at tt, ss_cold and ff_hot. The standby current after the sleep is 0.0025 uA at tt, 0.00040 uA at ss_cold and 0.33 uA at ff_hot, and the largest VDDA current from 1 ms after AON falls is 0.34 uA at ff_hot. COMP makes its one allowed edge within a nanosecond of AON's fall.

Note that A dips below VSSA when the core wakes at ff_hot. VOUT sleeps at 1.74 V there and swings down to 0.24 V before it settles at VMID, so A reached -0.66 V for about 1 us in a scratch run that woke the core after 2 ms of sleep. Its junction clamps it, and A then rests at 0.47 V until auto-zero. At ss_cold VOUT sleeps at 0.11 V and A moves up at the wake instead.

## Second-stage level leaked while the input sat below the threshold
The reference case with Q read +15.6% at ff, 85 C and 1.62 V (N1 70, N2 19 in a 1 ns run of the whole circuit), against -0.3%, -0.3% and +2.0% at tt, ss_cold and ff_hot. Both taps acted about 10 mV low during the Q counts. The cause was the G2 half of the self-bias switch. Whenever VOUT sits below the stored level, which it does through every excitation and most of each Q ring-down, P goes to VDDA and C2 lifts G2 to about VDDA - 0.2 V. The lvt pfet of that half (0.42/0.35, gate at VDDA while open) then conducts from G2 into S, and the preamp's gain of about 20 refers the lost level to the input. The leak grows as VDDA - VMID shrinks and as the pfet gets faster. Our offset bench missed it because its hold sat only 10 mV below the stored level, where G2 stays near mid-rail, and the whole-circuit decks with Q ran at the locked corners alone.

The offset bench now holds VIN 100 mV below the stored level for its 1 ms hold, and reads the trip points after it on ramps of +-30 mV. On the former cell (extracted) the trip point moved by -5.0, -0.26 and -12.7 mV at tt, ss_cold and ff_hot, all at 1.62 V, and by -5.8 mV at ff_hot at 1.98 V. In the whole circuit at ff, 85 C and 1.62 V the former cell read N1 71 and N2 19, Q +17.8%, at the 2 ns step of `make ref-q`, and N1 69 and N2 18, Q +15.6%, at 4 ns, where the voltage across C2 fell from -0.02 to -0.35 V between auto-zero and DONE.

The G2 half is now an nfet alone. G2 rests at XMN1's Vgs, 0.45 to 0.65 V, so the nfet with its gate at VDDA still closes the loop, and its on-resistance of about 4 kOhm is small beside the 1 um D2 half. The auto-zero loop's margins did not move (80.0, 72.7 and 83.1 degrees at tt, ss_cold and ff_hot, `az_loop`, extracted comparator), and over 1 ms 100 mV below the stored level the trip point now moves by -0.004, -0.0001 and +0.20 mV at tt, ss_cold and ff_hot at 1.62 V, and +0.22 mV at ff_hot (`offset`, extracted comparator, runs of the offset bench outside CI). With VIN held 100 mV above instead, G2 sits at about 0.25 V and the move was +0.20 mV at ff_hot and 1.62 V.

The first runs of the new bench read -0.4 to -0.7 mV at every corner, tt included, although the kit's junctions leak far less at 27 C. That was the simulator's gmin, 1 pS across every junction. G2 now has one n+ junction, to VSSA, so gmin discharged it by about 7 mV over the hold; before, the pfet's p+ junction to VDDA had balanced it. With gmin at 1e-16 S the tt run read -0.002 mV. The offset bench therefore sets gmin to 1e-15 S. The whole-circuit decks keep the default, so they still carry that drift of about 0.5 mV at the comparator over a millisecond, in the direction that raises Q.

The reference case with Q at ff, 85 C and 1.62 V (`make ref-q`, whole circuit with the extracted core) now reads N1 62 and N2 17 at its 2 ns step and N1 61 and N2 16 at 4 ns, Q +2.0% both, against the specification's 8%. The voltage across C2 stays between -0.02 and -0.09 V from auto-zero to DONE, where the former cell's fell to -0.35 V.
