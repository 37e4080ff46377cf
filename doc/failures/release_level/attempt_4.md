# Release level, attempt 4: five-unit bias diode

Row: `release_level_offset`, at most 100 mV.

Design: XM4 8.5/2, a five-unit IB diode for the helper and L = 1 um mirrors (the present design).

Figures: 142, 135 and 135 mV at tt, ss_cold and ff_hot, as the helper's failure note records them; the run at commit 0ffab1c (`signoff run signoff/daerc.toml`, extracted OTA, helper and bank) gave 128.7, 131.0 and 135.0 mV.

Cause: the (1 + C_VG/C_int) x 3 mV term is 85 to 105 mV at code 1 by itself, so no helper meets the row at CINT = 1, and the helper's Gm cannot rise much more without losing its phase margin at ff_hot. The release budget of VMID +- 100 mV needs an architecture change.

Out of reach with the present architecture. DAERC plan review (section Review of the first landing, item 6) asks for the headroom at ss_cold under mismatch first, and for VG held at the OTA's own balance point in phi1d only if the ring-down clips. Over 20 mismatch samples at ss_cold the reference ring-down keeps 5.9 mV of swing at code 1 at the least (stretch row `release_headroom_code1`, run at commit 0ffab1c), so it does not clip, and the datasheet's rule for C_int keeps 140 mV for the release level.
