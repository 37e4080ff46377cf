# Release level, attempt 3: stronger helper

Row: `release_level_offset`, at most 100 mV.

Design: XM4 8.5/2, a wider helper input pair and tails, and L = 2 um mirrors in the helper.

Figures: 144, 143 and 138 mV at tt, ss_cold and ff_hot, as the helper's failure note records them; the note does not name the run.

Cause: the helper's term fell, but the charge that VG takes from C_p, the unused units and the OTA input when it settles at VMID + Vos after the release moves VOUT by (1 + C_VG/C_int) x Vos. At code 1 that factor is 28 to 35, so 3 mV alone gives 85 to 105 mV.

Next: a faster helper bias, to see what the helper term can still give.
