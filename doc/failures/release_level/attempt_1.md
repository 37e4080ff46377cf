# Release level, attempt 1: first cut

Row: release level with a +-3 mV OTA offset forced, at most 100 mV (the project's row `release_level_offset`, bench `release_offset`, CINT = 1).

Design: the first OTA, whose own systematic offset was 2.3, 2.0 and 3.7 mV at tt, ss_cold and ff_hot, with the first, weak helper.

Figures: 235, 247 and 305 mV at tt, ss_cold and ff_hot, as the helper's failure note records them; the note does not name the run.

Cause: the level moved by 43 to 48 mV for each mV of offset, the forced one and the OTA's own together (the helper's failure note gives the formula).

Next: trim the OTA's systematic offset.
