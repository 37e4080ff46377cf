# C_int bank failures

## Bottom plates on the virtual ground
The first schematic had each unit's c1 terminal on VG, on the belief that c1 was the top plate. In the kit's Magic extraction and in the LVS that signs off, c0 of cap_mim_m3_1 is the top plate (capm) and c1 the m3 bottom plate, so the bottom plate and its larger parasitic to the substrate sat on VG.
Every unit now has c0 on VG and c1 on its switched node (bot1, bot2 or bot4), and the drawn units have their capm top plates on VG.

## MIM top plate too close to the channel lines
The first array had 2 um channels between the m3 bottom plates, with a 0.8 um m3 line in each. Magic reported 176 capm.11 errors, because unrelated m3 must stay 1.34 um from a MIM top plate. The channels are now 3.2 um wide, which leaves 1.4 um.

## via4 on the top-plate contacts
VG was first taken up to m5 through a via4 in the middle of each top plate. Magic refuses a via4 over the MIM contacts (the top plate is covered with them), so each active top plate is now brought out on m4 into the channel below it, where the via4 sits.

## Idle groups floating at ss_cold
The first extracted bank gave a span of 6.46 at ss_cold against 6.86 to 7.14, with 6.99 at tt and ff_hot (cint_bank, extracted). C at code 1 was 0.193 pF, 13% above the schematic's 0.171 pF. The parking switches were standard Vt, and at ss_cold (1.62 V, -20 C) a gate drive of VDDA/2 = 0.81 V leaves them nearly off. The idle groups' bottom plates then floated, and the coupling from VOUT onto those plates (7 fF to bot4 and 4 fF to bot2, where the bottom-plate lines crossed the VOUT track) reached VG through the idle units.
The parking switches are now low Vt (nfet_01v8_lvt 0.5/0.15 and pfet_01v8_lvt 1/0.35), and the VDDA and VSSA tracks lie between the VOUT track and the bottom-plate tracks, so no bottom-plate line crosses VOUT. The span is now 6.995, 6.988 and 6.994 at tt, ss_cold and ff_hot (extracted).

## Extracted unit above the schematic value
The extracted unit is about 7.8 fF (5%) above the schematic at every corner, for example 0.158 pF against 0.150 pF at tt. Magic counts the top plate's m4 over the m3 bottom plate as wiring capacitance (84 aF/um2 over 66 um2, plus fringe) in addition to the MIM device. It is the same on every unit, so it cancels in the span. It is left as extracted.
