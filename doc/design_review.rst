Design review of the plan
=========================

The plan was reviewed before design by reviewers who had only the requirements and the plan.
Each finding below came with a failing case worked by hand. The table gives the fix that went
into the design and the run or test that covers it. A run named here that is not built yet is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A blank of DIV/2 clocks after each edge swallows the next edge when the half period is
       24.98 clocks (1.000974 MHz at DIV = 50), so MF never completes or loses a period.
     - serious
     - After an accepted edge only the opposite polarity is accepted, with a DIV/4 blank, and
       each half period must fall in DIV/2 ± DIV/4 clocks.
     - ``seq_bench`` cases 0.1% above and below the drive, duty ± 1 clock, chatter burst;
       ``short_count``; ``testmode_m``
   * - 2
     - The common-source stage's trip point is not cancelled by the preamp auto-zero. It moves
       about ±150 mV over the corners, which leaves 3 to 5 mV of residual before mismatch.
     - serious
     - C2 into the common-source gate, self-biased during ϕAZ2, which is released 4 clocks
       after ϕAZ.
     - ``offset`` bench, rows ``residual_after_az`` (mismatch) and
       ``residual_after_az_corners``
   * - 3
     - A pfet_01v8 helper pair has no headroom with its inputs at 0.81 V at ss_cold.
     - serious
     - pfet_01v8_lvt pair in weak inversion.
     - ``helper_loop`` at ss_cold; release level printed by the whole-circuit runs
   * - 4
     - VMID at 90 kΩ ∥ 5 pF cannot return the drive current through the clamp. The motional
       current falls to 0.58 of plan and the ring-down at CINT = 2 starts below T200.
     - serious
     - Divider at 20 µA (Thevenin 22 kΩ) with at least 40 pF of MOS decoupling on VMID.
     - ``ref`` prints the ring-down amplitude at release; model rows
   * - 5
     - With the resonator absent, noise toggles the comparator and a bogus frequency is
       reported, and without C_p the OTA loop margin falls to about 34°.
     - serious
     - Half-period window and count time-outs raise ERR; C_p ≥ 2.5 pF in the datasheet;
       C_rep switched onto VG in test mode.
     - ``absent`` whole-circuit run that must end in ERR; ``seq_bench`` random-edge case
   * - 6
     - The short-case budget used the amplitude at the end of excitation. With a late release,
       counting runs at 0.46 to 0.06 V/µs and the residual and delay drift double.
     - moderate
     - Release 1¼ drive periods after ϕ1 ends, count from about 110 to 15 mV, delay drift
       ≤ 8 ns from 0.7 to 0.09 V/µs.
     - ``short_period_error``; ``short_model_agreement``
   * - 7
     - At 1.62 V a 550 mV ring-down plus the release offset and the centre offset exceeds the
       OTA swing.
     - moderate
     - The model picks the C_int code that keeps the peak inside the swing; the datasheet names
       the R_m region with no clean code for Q.
     - model sweeps; VOUT peak printed by the whole-circuit runs
   * - 8
     - C_AZ droops over long holds at ff_hot with about 1 V across the open ϕAZ switch.
     - moderate
     - T-switch whose middle node goes to T0 when open; droop measured and carried by the model.
     - ``offset`` prints the droop over 1 ms at every corner
   * - 9
     - At 0.1 MHz a built-up ring-down clips at every code, and at 500 kΩ it stays below T200.
     - moderate
     - A settle wait after every ring-down allows short excitation; QV low when N2 < 2.
     - model sweeps; count-reduction tests with N2 < 2
   * - 10
     - The OTA offset is multiplied by about 28 at CINT = 1 and moves the release level.
     - moderate
     - Input pair sized for 3σ offset ≤ 3 mV; release level budget ±100 mV.
     - release level printed by the whole-circuit runs
   * - 11
     - The no-edge time-out fires in the prime and in every test-mode run.
     - minor
     - The timer runs only in count windows. In test mode it starts at the second START,
       which the tester gives once the tone is on (see the second review, case 1).
     - ``testmode_m``; ``seq_bench`` test-mode case
   * - 12
     - The reason given for the quarter-period release assumed VMID ripple at 90° to the
       current, where it lags by 70°.
     - minor
     - Reason restated; counting starts at least 2 µs after release.
     - ``short_period_error``
   * - 13
     - A 6τ settle leaves 0.7 mV of the prime's ring-down at auto-zero.
     - minor
     - 8τ settle through SETTLE_LEN.
     - ``offset``; ``ref``
   * - 14
     - The simulated times were understated.
     - minor
     - 165, 190 and 600 µs; the reference run starts first in CI.
     - CI wall time in the README
   * - 15
     - VMID's kT/C noise, multiplied by about 22 at CINT = 1, was missing from the noise budget.
     - minor
     - Included in the 1 mV budget.
     - noise estimate of the model

Second review of the plan
-------------------------

A second reading of the plan and the requirements found four more cases, none of them
simulated by the reviewer. Each was then run in the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In test mode the count and the no-edge timer start at READY, before a tester can apply
       the tone. VOUT then rests on the stored threshold, noise makes edges, and a good die
       gives ERR or a wrong M.
     - serious
     - After READY the sequencer ignores COMP and runs no timer until a second START says
       that the tone is on.
     - ``seq_bench`` test-mode cases with the tone 20 µs after READY and noise edges before
       it (the first cut failed them); ``testmode`` applies each tone about 20 µs after READY
   * - 2
     - In ϕ1d the helper must cancel gm1 times the OTA offset. With a 3 mV offset the held
       level and the release step add up to more than the ±100 mV release budget.
     - serious
     - The helper's current limit was enough (±4 µA against 1.2 µA), but its transconductance
       was low, worst at ss_cold where its tails were in triode. The helper was rebuilt and
       the OTA's systematic offset trimmed, which took the level from 305 to 142 mV. The
       (1 + C_VG/C_int) step alone is 85 to 105 mV for 3 mV at CINT = 1, so the budget
       itself is still open.
     - ``release_offset`` with ±3 mV forced at every corner, row ``release_level_offset``
       (on the pending list)
   * - 3
     - The no-edge and 2(N + 4) rules, applied to the Q counts, would reject a correct N1
       of 61 periods at N = 16 and a legal N2 = 0.
     - serious
     - None needed: the rules apply to the M and MF count only. Q counts end after 2 drive
       periods without an edge, N2 = 0 is legal, and the 10-bit counter bounds them.
     - ``seq_bench`` cases with N1 = 61 at N = 16, N2 = 0 and the low test tone
   * - 4
     - The model rows have only a max, and the plan's errors are signed and mostly negative,
       so an error of −3000 ppm would pass.
     - moderate
     - Every model error and the agreement figure will be the largest absolute value over
       the cases, with a test in which the worst error is negative.
     - model rows, not built yet (on the pending list)

Review of the first landing
---------------------------

The whole circuit at three corners, its cells, decks and failure notes were read, and CI was
run on a clean clone. Each finding was then run in the shortest bench that shows it. Figures
are from ``signoff sim`` on the schematic unless they say extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the resonator at rest and the integrator released, VOUT drifts 127 µV/µs at ff_hot
       and code 1 (19 pA out of VG). Auto-zero stores the level at the end of the prime's settle
       and each count starts at its own release, so at 256 µs of settle the stored threshold
       sits 14 to 28 mV from the counted centre, and the Q error grows by about 1% per mV.
     - serious
     - Every junction on VG now faces VMID, the replica of the virtual ground: the clamp and
       C_rep switch nfets sit in isolated p-wells on VMID and rep_mid, the clamp pfet's n-well
       is on VMID, and the park switch is a single low-Vt nfet. The drift is 2.2, 1.0 and
       0.8 µV/µs at ff_hot, tt and ss_cold, and at most 2.0 µV/µs at the crossings. At Q 600
       (1.5 ms of settle at 1 MHz) 2.2 µV/µs still moves the stored level 3.3 mV at code 1 and
       1.7 mV at code 2 from the counted centre, about 3% and 2% of Q at the 50 mV tap. The
       model will carry that term. In the CI run of commit 83dbe0a, with the core extracted,
       the drift is 1.05, 0.85 and 1.04 µV/µs at tt, ss_cold and ff_hot.
     - ``drift`` bench, project row ``integrator_drift`` (±10 µV/µs, every corner)
   * - 2
     - ``c0`` of cap_mim_m3_1 is the top plate in the kit's extraction and in LVS. The C_int
       units, C_test and C_rep had their m3 bottom plates on VG.
     - moderate
     - Top plates on VG in all three. The drawn bank confirms the orientation through LVS.
       ``ota_loop`` at tt gives 63.5° on the schematic and 55.5° with the OTA, helper and bank
       extracted (both at commit 83dbe0a, the second in its CI run); the short case at tt gave
       305 ppm on the schematic right after the change.
     - ``ota_loop``; ``short_period_error``; LVS of ``daerc_cint``
   * - 3
     - The start-up figure referred the 95% point to the start of a 10 µs VDDA ramp, so it
       mostly measured the ramp.
     - moderate
     - The supply event now counts from VDDA at 95%. Every branch reaches 95% 2.4 µs before
       VDDA does, so the worst figure is the EN event, 25 ns at every corner and crossing.
     - ``startup``, row ``bias_startup``
   * - 4
     - The helper's 10 µA bias branch flowed in ϕ2 although the helper is off.
     - minor
     - A switch in series with the helper's IB diode opens outside ϕ1d. The helper draws
       21.2 µA in ϕ1d with its IB branch and 8 nA in ϕ2 at tt (0.66 µA of low-Vt leakage at
       ff_hot). Its hold level with ±3 mV forced is 35 and −45 mV at ss_cold on the extracted
       helper (CI run of commit 83dbe0a).
     - ``release_offset``; ``supply_current``
   * - 5
     - XM4 was 6% wider than XM3 to cancel a drain-voltage difference that changes with the
       corner. It left −1.04 mV at ss_hot_lowv.
     - moderate
     - XM6 is sized to XM3's gate-source voltage at their currents, so XM rests within 45 mV of
       mir, and XM4 equals XM3. The systematic offset is −0.11 to 0.46 mV over the corners and
       crossings (``ota_offset``). The tail went to 40 µA and the second stage to 40 µA to keep
       the mirror pole away, which gives 63.5, 60.5 and 60.0° at tt, ss_cold and ff_hot on
       the schematic and 55.5, 53.4 and 51.9° with the OTA, helper and bank extracted (commit
       83dbe0a, the second in its CI run).
     - ``ota_offset`` (printed); ``ota_phase_margin``
   * - 6
     - The release level is about 38 times the OTA offset at code 1, and the OTA's random offset
       reaches several mV.
     - serious
     - Run first: 20 mismatch samples at ss_cold with no forced offset, on the extracted
       core, give a release level of −133 to 106 mV at code 1 (σ 55 mV) and −89 to 69 mV at
       code 2. With the reference amplitude (180 mV at code 2) and its 17% centre offset the
       peak keeps 6 to 138 mV of swing at code 1 and 260 to 348 mV at code 2, so none of the
       samples clips. At 3σ the code-1 level reaches about 165 mV and its peak would pass the
       swing limit by about 26 mV, while code 2 keeps about 240 mV. The best-code rule of the
       model therefore picks code 2 for the reference case. Holding VG at the OTA's balance
       point needs a reset path that is stable with C_p on it, which is an architecture change
       with its own review, so it is not made here. ``release_level_offset`` stays pending.
     - ``release_mismatch``, stretch row ``release_headroom_code1`` (20 samples)
   * - 7
     - One short-case run lost ϕAZ and was not reproduced.
     - moderate
     - The d_cosim code model in ngspice's own source says it has no support for abandoning a
       time step. It queues each input change and hands it to the co-simulator only when the
       analog step is accepted, drops queued inputs beyond a step that failed, and truncates
       the step with a temporary breakpoint when the co-simulator answers late. Where that
       breakpoint cannot be placed it prints a warning (impossible delay, event in the past,
       time behind vtime). A rejected step by itself therefore does not lose an event, but a
       late answer can. Every whole-circuit run now counts those warnings after the run and
       holds them at zero. Five repeats of the short case at ss_cold and at ff_hot gave the
       same counts and figures each time.
     - rows ``short_cosim_warnings``, ``testmode_cosim_warnings``, ``ref_cosim_warnings``,
       ``cosim_smoke_count``
   * - 8
     - Loose ends: two decks in no configuration, the count-reading loop written out three
       times, the series resonance typed in, and a short case that starts from rest.
     - minor
     - ``cosim_smoke`` and ``ota_block`` run in the configuration. One control script reads
       the counts for the reference, short and test-mode decks, and the decks take L_m and C_m
       from the netlist. The short case still starts from rest: its counted ring-down always
       follows a settle wait and its own excitation of 32 periods (four time constants, 98% of
       the steady state), so an initial condition at t = 0 would decay for 1.5 time constants
       before the prime and change no counted figure.
     - ``short``; ``ref``; ``testmode``; ``cosim_smoke``

Review of the third landing and of the second-release plan
-----------------------------------------------------------

The landed IP was run on a clean clone and read, and the second-release plan was worked through
by hand. The findings below are the ones that concern the IP on a board: its supply, its sleep
between readings and the rows that signoff can run. Figures name their bench; the rows are
run in every CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 3.1
     - Five rows stood in the pending list as ``tool:`` rows, although signoff runs a command
       bench with no ``cell`` key in a configuration of kind models without asking it to read
       the netlist.
     - serious
     - ``seq_bench`` and ``seq_reset`` lost their ``cell`` key and ``seq_flow`` runs
       ``flow/run.sh`` as a command bench; CI runs the flow once, through signoff.
     - ``sequencer_bench``, ``sequencer_reset``, ``sequencer_routing``,
       ``sequencer_setup_slack``, ``sequencer_hold_slack``
   * - 3.2
     - VMID followed VDDA/2 while RES_P is held at VSSA, so a 1 mV VDDA step after auto-zero
       moved VOUT − VTH by 11.2 mV at code 1 (tt).
     - serious
     - VMID is sampled from a divider onto a held capacitor while HOLD is low and buffered
       from it; the threshold string stays on with VMID as its tap, and the decoupling is on
       VSSA. The same bench on the former cell gave 11.18 mV/mV, so the bench reproduces the
       case.
     - ``supply_step_rejection``, ``supply_ripple_rejection``, ``vmid_hold_droop``
   * - 3.3
     - With EN low the core still drew 32.9 µA (the divider, and the bias pull-up carrying the
       bench's sink current).
     - serious
     - The sequencer's AON powers the core from START to DONE. The string, the sample divider
       and the buffer have power switches, and the bias tree opens its input branch, so the
       bench's mirror sink finds no path from VDDA.
     - ``standby_current`` (tt), ``standby_current_corners`` (stretch, every corner)
   * - 3.4
     - The start-up figure was the time for 10 µA to charge three small diodes, and the
       supply-ramp event was hidden behind it; nothing timed the wake of the loaded core.
     - moderate
     - ``startup`` loads the tree with the real blocks and reports the EN and the ramp events
       apart; a wake bench times VMID, VOUT and every bias branch from AON with the whole core
       as load, and the sequencer's WAKE is 20 µs, 1.8 times the worst corner (11.1 µs at
       ss_cold, set by VMID, in the CI run of commit 3403ec4).
     - ``bias_startup``, ``wake_time``
   * - 3.5
     - The OTA's gain at 1 MHz fell to 34.2 dB at VOUT = VMID + 0.56 V at 1.62 V, which the
       C_int rule allows.
     - moderate
     - Narrowing the rule to 40 dB (VMID + 0.48 V) refused 2 MHz at Q 100, 0.1 MHz at
       100 kΩ and 1 MHz at Q 600, 120 kΩ, so the rule stays and VMID moves to 0.44 VDDA,
       which shares the swing between the pfet output stage and the nfet sink. The second
       stage keeps its size, since a wider pfet would no longer match the mirror's gate
       voltage and would add systematic offset to the release level.
     - ``ota_gain_at_swing`` (ss_cold)
   * - P.1
     - Without the trailing settle the next prime started on 188 mV of ringing at the
       R_m 75 kΩ pins, and the stored centre was off by up to ±15.7 mV (Q −14% or +21%).
     - serious
     - DONE rises at the end of the last count, and the sequencer holds the next excitation
       until 16·2^SETTLE_LEN drive periods after the last release (also after ERR or an EN
       abort). The model reproduces the case: a prime 20 µs after the last release reads
       Q −23% at tt, and with the quiet count −2.55%, the same as from rest (model bench,
       CI run of commit 3403ec4).
     - ``seq_bench`` case ``start_after_done``; ``q_error_after_done_model``
   * - P.4
     - A VMID held with the string asleep droops about 2.5 mV/ms at ff_hot, which the
       comparator sees 10.7 times at code 2.
     - serious
     - The string stays on. The held node is C_H behind a hold switch whose p-well and source
       sit on the live divider tap, and the buffer, not C_H, carries the drive current that
       the clamp returns. The switch gate ramps down so that the hold step is 35 to 70 µV.
     - ``vmid_hold_droop`` over 120 ms, the longest auto-zero-to-last-count interval at
       DIV 500 with EXC_LEN and SETTLE_LEN 7

Review of the board-terms landing
---------------------------------

The board-terms landing was run again on a clean clone on another machine, and read and run at
ff_hot, at 1.62 V and over long sleeps. Each finding below has a bench case, row or test that
fails on the landed design; the figures of the fix are in the datasheet with the CI run that
made them.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 4.1
     - The held VMID followed a supply move: the hold switch's outer node and p-well sat on the
       live 0.44 VDDA tap, so a 15 mV VDDA move after HOLD put 6.6 mV across the off switch and
       the droop bench read 35.96 mV at code 1 at ff_hot.
     - serious
     - The switch's outer node and well follow a guard that holds the sampled level once the
       switch's gate is low (break before make), and whose error against the held node is not
       the buffer's offset (thresholds failure notes).
     - ``vmid_hold_droop`` with +15 mV, −15 mV and no move after HOLD, worst of three, at every
       corner; ``vmid_hold_droop_mismatch`` over 20 samples at ff_hot
   * - 4.2
     - The Q pin rule compared the ring-down with the 200 mV tap at 1.62 V, while T200 − VMID
       is 220.0 to 222.6 mV at 1.98 V, and a ring-down at the rule's edge fell below the tap
       with the kit's high MIM capacitance.
     - serious
     - The rule takes the ring-down at the high MIM capacitance (+14.0% on the 0.15 pF unit in
       the kit's parameters) against 222.6 mV with 10% for the OTA; the reference case keeps QEN
       at 13.8% above the tap.
     - pytest ``test_model.py`` (a 230 mV second period at nominal C_int is refused; it was
       readable under the former rule)
   * - 4.3
     - The comparator's G2 floated while the core slept: at ff_hot it fell from 1.09 V to
       0.05 V over 9 ms, D2 and D3 crossed mid-rail, VDDA peaked at 39.2 µA and COMP flipped.
     - moderate
     - The comparator takes AON. A and G2 are defined through their T-switches with driven
       middle nodes, and only D2, D3 and COMP have pull devices, so nothing with a rail across
       it touches A or G2 while awake.
     - ``comp_edges_asleep`` (50 ms of sleep, edges from 1 µs after AON falls),
       ``standby_current`` after that sleep, ``offset_droop`` (ff_hot)
   * - 4.4
     - The short case's windows started 2 µs after PHI1D at the deck's own edge, up to 21.5 ns
       from the sequencer's start edge, and the model's gap at ff_hot (332 of 400 ppm) lay
       mostly in VOUT's own period.
     - moderate
     - The deck starts both windows from the clock edge on which the sequencer starts its
       counts and prints the rise and fall errors beside the mean. The gap is traced in the
       whole-circuit failure notes; the model change belongs with the model's figures.
     - ``short_period_error``, ``short_model_agreement``
   * - 4.5
     - Whole-circuit runs were slow enough to fail CI on another machine: the analog step
       followed the bench's 50 MHz PULSE clock, which reaches only the sequencer.
     - serious
     - The clock is made in the digital domain. Each deck's maximum step comes from
       ``make convergence``, which also compares the two clocks; the decks read nothing from
       the project tree once they have started, and every ``minutes`` is at least twice the
       unloaded time. The reference and absent-resonator cases run at every corner.
     - ``ref_f_error_corners``, ``absent_resonator_err`` at every corner; the convergence
       record in the whole-circuit failure notes; CI time in the README
   * - 4.6
     - RST_N cleared the quiet count, so a prime could start 1053 clocks after the drive
       stopped where 3200 were needed.
     - moderate
     - EN is the way to abort, and its quiet count protects the next prime. A quiet count at
       every reset would hold the first START after power-up for up to 2048 drive periods, so
       the datasheet states the wait after an RST_N during a measurement instead.
     - ``seq_bench`` cases ``en_drop_in_excitation``, ``en_drop_in_count`` and
       ``reset_in_excitation`` (the prime after the datasheet's wait; this case passes on both
       designs, since the fix is the datasheet's rule)
   * - 4.7
     - AON fell with PHI1D low and PHI2 high for 2 clocks at an EN abort and at the end of the
       test mode.
     - minor
     - The sequencer sleeps the core only once PHI2 is low and PHI1D high.
     - ``seq_bench`` monitor check on every AON fall; cases ``en_drop_in_count``,
       ``en_drop_in_test_count`` and the test-mode cases fail on the former RTL
   * - 4.8
     - The third review's sequencer findings (a pin change while BUSY, a one-clock glitch, EN
       before DONE, START held in the test mode) still stood.
     - serious
     - Left to the sequencer repairs, with the averaging work.
     - not yet built
   * - 4.9
     - At ff, 85 C and 1.62 V the reference case read Q +15.6%: VOUT below the stored level
       lifts G2 near VDDA, where the switch pfet drained C2.
     - serious
     - An nfet alone on G2.
     - ``offset_droop_lowv``; ``make ref-q``
   * - 4.10
     - The OTA loop bench loaded VOUT as in auto-zero; counting, with A floating, code 7 in test
       mode had 40 to 43 deg.
     - serious
     - Comparator counting in the bench; Rz 32 kOhm, Cc 0.24 pF: 47 deg minimum, 1.6 dB less gain
       at 1 MHz.
     - ``ota_phase_margin_range``
