# Release level, attempt 2: OTA systematic offset trimmed

Row: `release_level_offset`, at most 100 mV.

Design: XM4 of the OTA drawn 8.4/2, 6% wider than XM3, which leaves a systematic offset of -0.65, -0.74 and +0.55 mV.

Figures: 131, 139 and 186 mV at tt, ss_cold and ff_hot, as the helper's failure note records them; the note does not name the run.

Cause: with the OTA's own offset gone, the forced 3 mV alone still moves the level by (gm1/Gm_h + 1 + C_VG/C_int) x 3 mV, and the weak helper's gm1/Gm_h term is large at ff_hot.

Next: a stronger helper.
