# OTA failures

## Low gain at 1 MHz from a short second stage
The first cut had XM6 at L 0.35 um and XM7 at L 1 um, so the second stage gave little gain and the DC gain was only 340. With the dominant pole near 0.4 MHz, |A(1 MHz)| came out at 110 instead of the 140 that gm1/Cc predicts.
XM6 went to L 0.5 um and the bias units to 6/2, which raised the DC gain to about 1800 and |A(1 MHz)| to 189 at tt.

## Phase margin at code 7 with the plain nulling resistor
With Cc at 0.143 pF and Rz of 11.5 kOhm the zero sat near 100 MHz and the worst case (code 7) had 47 deg at tt.
Rz was raised to 24.5 kOhm so that the left-half-plane zero lands on the second pole (about 50 MHz with 1.5 pF on VOUT). Code 7 then reached 56 deg in sensor mode at tt.

## Systematic offset from unequal drain voltages
With a 4/4 mirror load, mir sat 0.5 V below XM, and the drain-voltage difference across the pair and the load gave about 5 mV of systematic input offset. After release this moved VOUT by 168 mV at code 1.
The load went to 8/2, which brings mir within 0.2 V of XM. The release step fell to 70 mV at tt. The random offset rose to 4.6 mV (3 sigma), which is above the 3 mV target.
XM4 was later made 6% wider than XM3 to cancel the remaining 0.2 V difference. That trim only held where the difference and the output conductances matched its design point, and the ota_offset bench (follower at VMID, schematic) gave -1.04 mV at ss_hot_lowv.

## Systematic offset trim replaced by a matched second stage
The cause of the offset above is that XM rests where XM6 needs its gate-source voltage, while mir rests at XM3's. XM6 is now sized for the same gate-source voltage as XM3 at their currents, so XM sits within 45 mV of mir at every corner and crossing and XM4 equals XM3. The two devices have different lengths, and the lvt threshold at L 0.5 is about 0.2 V below the one at L 2. Equal current per um therefore does not give equal voltages, and XM6 runs at about 5 times XM3's current per um. The threshold difference tracks within 25 mV over the corners, which is worth about 0.3 mV of input offset.
The first matched versions lost 8 to 15 deg of loop margin. A wider mirror (12/2 or 16/2) lowered the mirror pole, and a longer or wider XM6 loaded XM. The worst case (code 7, test mode, crossover near 35 MHz) is set mostly by the mirror pole, so the 8/2 mirror stayed and raised the tail from 20 to 40 uA, which raises gm3. The second stage went from 50 to 40 uA with XM6 at 3.06/0.5, so the OTA draws 80 uA, 10 uA more than before. Rz (l 38 um) and Cc (9.64 um square) were then set for the margin at ss_cold_lowrc and for the gain at 1 MHz.
The offset is now -0.11 to 0.46 mV over the three corners and the five crossings (ota_offset, schematic) and the random offset is 3.7 mV (3 sigma of 100 samples at tt, against 3.6 mV for the earlier cut with the same samples). The margin at every corner and crossing is 55.8 deg or more on the schematic, where the earlier cut had 45.0 deg at ss_cold_lowrc. One side effect is that the helper has to cancel a larger gm1 times the forced offset, so the held level with +-3 mV forced rose from 25 to 37 mV at tt (release_offset, schematic).

## Pair dummies counted as a device
The input pair's end dummies first had both strips on the tail and their gates on VSSA. LVS saw them as a third nfet_01v8_lvt, because only a device with every terminal on one net is dropped. Their gates now go to the tail as well.

## Gain at 1 MHz lower after extraction
The m4 route from Rz to the top plate of Cc passes over the OUT bottom plate and adds 8 fF in parallel with Cc, so the extracted gain at 1 MHz came out 0.4 dB below the schematic. The MIM was made smaller by that amount.

## Loop margin at ss_cold set by the switches around VG and VOUT
At ss_cold (1.62 V, -20 C) the ota_loop testbench gives only 20 deg, although the amplifier itself is faster there than at tt. The C_int group switches and the C_rep switch are transmission gates at mid-rail. At ss_cold their pfet_01v8 halves are off and the nfet_01v8 halves are barely on. The 10 to 20 kOhm in series with C_int adds lag in the feedback path. In test mode the switch cuts C_rep off above about 10 MHz, so the feedback factor rises and the crossover moves to 70 MHz.
A trial on copies with low-Vt C_int switches, and with C_rep switched at its ground end by a 20/0.15 nfet_01v8, gave 55.4, 55.8 and 53.3 deg at tt, ss_cold and ff_hot.
Fix: daerc_cint now has nfet_01v8_lvt 1/0.15 and pfet_01v8_lvt 4.5/0.35 halves (scaled by group), and daerc_frontend has C_rep's top plate on VG with a 20/0.15 nfet_01v8 at its ground end. The ota_loop bench (signoff sim, schematic) then gives 55.0, 56.1 and 52.4 deg at tt, ss_cold and ff_hot.

## Quarter-current diode of series fingers copied 30% high
To save bias current, the OTA's reference went from 10 to 2.5 uA, and its diode had to carry a quarter of a unit's current at the units' gate voltage. The first version was two stacks of four 3/2 fingers, 6/8 by its W/L. A stack is weaker than its W/L, because every finger above the first sits on a raised source, so the diode needed 15 mV more than a unit at 10 uA and the copies came out 30% high (tail 49.0 uA, output sink 52.2 uA at tt on the schematic, against 38.1 and 40.3 uA before). A single 6/8 device misses the other way by 22 mV.
We also found that the schematic did not draw the units as they are drawn. A 6/2 unit is two 3 um fingers, which carry 8.8 uA at the gate voltage where one 6 um device carries 10 uA (narrow-width effect). With a 1:1 diode this did not matter, but a diode of a different shape copies to the drawn fingers. The units are now written as w=6 nf=2, which ngspice models as two 3 um fingers, the same as the extraction.
The diode is now a stack of four 3/2 fingers beside a stack of three, back to back on IB in the middle of the sink row. At the units' gate voltage they carry 1.09 and 1.48 uA. The copies are within 3.4% of their old values at tt, ss_cold and ff_hot (the table is in `doc/failures/comparator.md`, next to the comparator's). The stack of four sits on the left, so the diode's centroid is half a finger pitch (1.15 um) off the row's centre, which is small against the row's 59 um.

## Loop margin with the comparator counting
The ota_loop bench loaded VOUT through C_AZ into a gate tied by 10 kOhm to AC ground, which is the comparator in auto-zero. Through releases and counts PHIAZ and PHIAZ2 are low and A floats, so VOUT sees C_AZ in series with the preamp gate, a small load with no loss in it. The 10 kOhm had damped the output: with the drawn comparator counting as the load, the worst case (code 7, test mode, crossover 31 to 42 MHz) fell to 43.4, 42.0 and 40.4 deg at tt, ss_cold and ff_hot (extracted, `signoff sim`), against 55.7, 54.3 and 52.0 before. The bench now instantiates the comparator with both phases low, and the row `ota_phase_margin_range` runs it at 1.62 and 1.98 V and at -20 and 85 C at each corner.
The margin is set by the pole of Rz with the roughly 60 fF on XM (the pair's drains and XM6's gate), near 70 to 80 MHz, against a crossover of up to 42 MHz; the current is fixed by the 120 uA integrating budget. Runs on the extracted cell at the three corners and both temperatures (worst margin, worst gain at 1 MHz at ss_cold):
- Rz alone (Cc 0.194 pF): l 50 um gave 38.5 deg, l 30 um 37.8 deg, l 24 um 34.1 deg; l 38 um stays at 40.1 deg. Rz is at its best, since a smaller one moves the zero up and a larger one moves its own pole down.
- XM6 wider, same current (4.5 and 6 um): 38.2 and 34.7 deg. The gain in gm6 is lost to XM6's gate on XM. Narrower (2.5 um): 39.8 deg.
- Cc larger: 10.1 um square 42.8 deg (45.1 dB); with Rz l 30 um 41.0 deg. 10.6 um with l 30, 28 and 26 um: 44.4, 43.3 and 42.0 deg (44.4 dB).
- Cc 11.0 um with Rz l 30, 32 and 34 um: 47.0, 47.8 and 48.4 deg (43.85 dB); Cc 10.8 um with l 32 and 34 um: 46.5 and 47.1 deg (44.13 dB).
Chosen: Rz l 34 um (32 kOhm) and Cc 10.8 um square (0.241 pF with its route), which lowers the crossover at code 7 in test mode to 28 to 38 MHz. The layout takes both from its two parameters; DRC and LVS pass (3790.5 um2). Worst margin 47.1 deg over the three corners at both supplies and temperatures, 45.6 deg at ss_cold_lowrc (crossings document). The cost is 1.6 dB of gain at 1 MHz: the stretch row `ota_gain_bandwidth` moves from 45.6 to 44.0 dB at ss_cold against 46.02 dB (3.6% of the figure in its own unit; as a gain-bandwidth, 17% lower), and `ota_gain_at_swing` from 42.7 to 41.1 dB against 40 dB. The release level with forced offset moves from 134.4 to 134.5 mV at ff_hot, the helper loop keeps 61 deg or more.
