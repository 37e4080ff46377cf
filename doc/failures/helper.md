# Helper failures

## VOUT held far from VMID in phi1d
With 108 kOhm of degeneration the helper transconductance was about 5 uS. The OTA's first stage pushes gm1 times its input offset into XM, so the holding error grows by gm1/Gm (about 40). With the OTA's 5 mV systematic offset, VOUT was held 114 mV above VMID at tt.
The degeneration went down to 33 kOhm (Gm about 16 uS), and the OTA's systematic offset was reduced (see the OTA failures). VOUT is now held 32 mV above VMID at tt, and the loop still has 81 deg or more at every corner.

## Helper loop crossover far below 10 MHz at codes 2 to 7
In phi1d the clamp closes the OTA main loop through C_int, and this loop shares XM with the helper. As more C_int is switched in, the main loop takes over and the helper's own crossover falls. At tt it falls from 11.7 MHz at code 1 to 4.9 MHz at code 7, and at ss_cold from 10.5 MHz to 0.28 MHz. The phase margin stays above 80 deg, so this is reported rather than fixed. Note that the settling in phi1d is slower at ss_cold with high codes.

## Helper nearly off at ss_cold
At ss_cold (1.62 V, -20 C) the 2/2 tail devices had 0.1 V across them against a Vdsat of 0.19 V, and the reference gave 1.46 uA instead of 2 uA, because a single 4/1 IB diode does not scale to a 0.8/1 copy at that corner. The tails carried 0.9 uA, the pair (W/L 5) was far from weak inversion, and the helper transconductance fell to about 10 uS. The OTA offset current then moved the held level by gm1/Gm_h = 20 times the offset, against 13 at tt.
The IB diode is now five copies of the reference device, and the reference, tails and pair are wider (8/2 and 40/1). The tails now see 0.22 V against 0.12 V, each side carries 1.8 to 2.2 uA at every corner, and the hold gain gm1/Gm_h is 7.1, 7.9 and 6.3 at tt, ss_cold and ff_hot. The mirrors went from L 2 to L 1, because at the higher Gm their poles cost 11 deg at ff_hot. The helper loop now has 87, 109 and 70 deg at tt, ss_cold and ff_hot (helper_loop, schematic), with the crossover at code 1 near 23 MHz instead of the planned 10 MHz. The helper draws 10.2 uA in phi1d at tt (9.2 uA at ss_cold, 11.1 uA at ff_hot), slightly over its 10 uA budget, because its branches now carry their full 2 uA.

## Release level with a 3 mV OTA offset
The release_offset testbench forces +3 mV and -3 mV in series with the OTA's non-inverting input at CINT = 1 with the resonator at rest. It reads VOUT - VMID at the end of phi1d and 1 us after release. The row asks for at most 100 mV.
In phi1d the OTA first stage pushes gm1 x Vos into XM, and the helper holds VOUT at VMID + (gm1/Gm_h) x Vos. After release VG settles at VMID + Vos, and the charge that this takes from C_p, the unused units and the OTA input moves VOUT by a further (1 + C_VG/C_int) x Vos. At code 1 that factor is 32 at tt, 28 at ss_cold and 35 at ff_hot, because C_int follows the MIM corner and C_p does not. Both terms have the sign of the offset, so

release level = (gm1/Gm_h + 1 + C_VG/C_int) x (Vos + OTA systematic offset) + injection.

The injection term is small, -1 to -9 mV at VOUT. The first cut had the OTA's own systematic offset of 2.3, 2.0 and 3.7 mV (tt, ss_cold, ff_hot) on top of the forced one, and the weak helper above, so the level moved by 43 to 48 mV per mV of forced offset. The OTA systematic offset was trimmed by making XM4 6% wider than XM3, which leaves -0.65, -0.74 and +0.55 mV, and the helper was rebuilt as described above.

| Attempt | tt | ss_cold | ff_hot |
|---|---|---|---|
| First cut | 235 mV | 247 mV | 305 mV |
| XM4 trimmed (8.4/2) | 131 mV | 139 mV | 186 mV |
| XM4 8.5/2, wider helper pair and tails, L 2 mirrors | 144 mV | 143 mV | 138 mV |
| XM4 8.5/2, five-unit IB diode, L 1 mirrors | 142 mV | 135 mV | 135 mV |

The row is still missed. The (1 + C_VG/C_int) x 3 mV term alone is 85 to 105 mV, so no helper can meet the row at CINT = 1, and the helper's Gm cannot rise much more without losing its margin at ff_hot. Note also that the OTA's random offset is 4.6 mV (3 sigma), not 3 mV, which gives about 38 x 4.6 = 175 mV. The release budget of VMID +- 100 mV therefore needs a change of architecture, or a swing budget that carries about 38 times the OTA offset at code 1.

## Bias branch on during phi2
The 10 uA from the bias tree into the five-unit IB diode flowed in every phase, although the helper is off in phi2. XSB (pfet_01v8_lvt 4/0.35, gate en_b) now opens that branch outside phi1d. It sits between IB and the diode, so the 1:5 ratio to XMR is untouched. The helper benches feed IB from a PMOS mirror output as the bias tree does, because an ideal current source has nowhere to go once the branch opens.
The helper now draws 21.0 uA in phi1d and 0.008 uA in phi2 at tt (19.7 and 0.001 uA at ss_cold, 22.0 and 0.66 uA at ff_hot, where the low-Vt devices leak), counting the IB branch. The hold level and loop margin did not move (20.3 mV before and after at tt with +3 mV forced, schematic). After 10 us of phi2 the bias is back within 0.2 us of phi1d rising, and VOUT is back at its hold level by then at tt, ss_cold and ff_hot. With the bias tree feeding both the OTA and the helper (schematic), opening the branch at release kicks the OTA's bias gate by 6 mV at tt and at ss_cold, and it is back within 0.1 mV 50 ns later. The release level is the same as with the old helper (122.7 mV at tt with -3 mV forced).

## Loop margin lost to wiring in the first drawing
The first drawing ran every m2 track over the whole row and stood the 16 um degeneration resistor upright, so every column climbed at least 9 um to its track. The mirror nodes da, db and dx carried 60 to 70 fF of wiring against 2 fF estimated, and the helper loop had 56 deg at tt (extracted, helper_loop).
Each track now spans only its own connections, each jumper sits near the middle of its net, the resistor lies along the row and the tails are drawn as two fingers, so the tracks start 4 um from the row. da and db now carry 27 fF and dx 15 fF, and the loop had 70.9, 91.8 and 52.7 deg at tt, ss_cold and ff_hot (extracted), against 81.8, 103.1 and 64.6 deg on the schematic. With the OTA's later 30 uA tail it has 74.7, 93.9 and 59.0 deg extracted (82.7, 100.3 and 69.9 deg on the schematic).
