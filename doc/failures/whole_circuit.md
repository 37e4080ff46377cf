# Whole-circuit failures

## Reference run ended with ERR and no counts
The first reference run (whole circuit, tt) raised ERR in the frequency count with M = MF = 0, and the short case did the same. The sequencer auto-zeroed after re-clamping, in phi1d, where the helper holds VOUT about 32 mV above VMID. The primed ring-down, however, settles about 120 mV above VMID (release step plus the centre offset of the integrated current). C_AZ therefore stored a threshold some 90 mV below the centre of every later ring-down, and the comparator stopped toggling within a few periods of release, so the no-edge rule fired.
Auto-zero now runs at the end of the prime's settle while the integrator is still released, and the clamp and excitation for the frequency count follow it. The short case then gave 320 ppm and the reference case 120 ppm at tt (signoff sim, schematic).

## Short case failed at the initial time point
The short deck set `.ic` on both ends of L_m to start the resonator rung up. In the operating point the inductor is a short, so the two initial conditions fought each other, and ngspice stopped with "timestep too small" at the first time point.
The deck now starts from rest and relies on the sequencer's own excitation. 32 drive periods are four time constants at Q = 25, so each release starts within 2% of the drive steady state.

## Test mode counted noise before the tone
In test mode the count and the no-edge timer started at READY. A tester applies the tone some time after it sees READY, and until then VOUT rests on the stored threshold, where noise makes edges. The sequencer bench, with the tone 20 us after READY and random edges before it, gave ERR and M = 0 on the low tone.
The sequencer now waits after READY for a second START, which says that the tone is on, and ignores COMP until then.

## PHIAZ missing in one whole-circuit run
In one run of the short case (a copy that also wrote waveforms, with several ngspice threads) PHIAZ never reached the comparator, although PHIAZ2 did, and the count ended with ERR. Four later runs of the same deck gave PHIAZ at the digital and the analog node and the same count (314 ppm).
The d_cosim code model in ngspice's own source states that it has no support for abandoning a time step. It queues every input change and passes it to the co-simulator only once the analog step has been accepted, and drops queued inputs beyond a step that failed, so a rejected step alone does not lose an event. What it cannot undo is an answer of the co-simulator that comes later than the step allows. It then truncates the step with a temporary breakpoint, and where that cannot be placed it prints a warning (an output with impossible delay, an event in the past, XSPICE time behind vtime). Every whole-circuit deck therefore counts these warnings after its run (`daerc/cosim_log.py`), and the rows `short_cosim_warnings`, `testmode_cosim_warnings` and `ref_cosim_warnings` hold them at zero, so a run that may have lost a phase fails CI instead of passing with a wrong count.
The short case was run five times at ss_cold and five times at ff_hot outside CI (schematic core of commit 0e22a52, one thread each). Every run gave the same counts and figures (308.21 ppm at ss_cold, 345.75 ppm at ff_hot) and no warning. With one thread a run is deterministic, so the lost phase has not been seen again since every deck set one thread.

## VOUT ramped at ff_hot after the prime
At ff_hot the short case ended with ERR. After the prime release VOUT ramped down by about 7 mV/us and had moved 460 mV by auto-zero, so the stored threshold lay far below the centre of the frequency ring-down. The cause was C_rep's bottom plate, which floated outside test mode once its switch had moved to the ground end. The start-up step left it at -0.2 V, and its junction current flowed through C_rep into the virtual ground (about 1.3 nA at 85 C).
The bottom plate now follows VG through a small TG outside test mode, and the ground switch is a T-switch whose middle node is held at VMID, so the off device has only the OTA offset across it. An integrator deck at ff_hot then gives 0.11 mV/us at code 1, from junction leakage at the plate. The OTA loop margin is unchanged (52.9, 53.7 and 50.5 deg).

## Short case measured past DONE
Once DONE came at the end of the last count, without the trailing settle, the short deck at tt found no 17th falling edge of COMP. The sequencer had taken the falling edge just before the deck's first rising edge as the start of MF, so MF, and with it the measurement, ended half a period before the deck's falling window did, and the core was asleep by then. The deck now starts each window at its own first edge 2 us after the release, as the sequencer does, and the model reads the same windows.

## Results read at the record's last point
The whole-circuit decks stop 200 ns after DONE (`stop when`, then `resume` to a second stop). At ff_hot the second stop fell exactly on the breakpoint it set, so the last point of the record was the time at which ERR was read, and `meas ... AT` failed there. The decks now read ERR and the counts 100 ns after DONE, inside the record.

## Short case: the VOUT period against the model's crossings at ff_hot
At ff_hot the model's short-case error (398 ppm, of which 175 ppm is the ring-down's own crossings and the rest the comparator's delay drift) sits 314 ppm below the transistors' 712 ppm, against the 400 ppm agreement row. The short deck was run once more at ff_hot with the waveforms written out (digital clock, 1 ns step, commit 2ffbe32, bias, thresholds and front end as schematics), and the counting windows were read from them as the sequencer takes them.

| Reading of the same run | Rising | Falling | Mean (ppm) |
|---|---|---|---|
| COMP edges | -1758 | +3184 | 713 |
| An ideal comparator on VOUT at the level stored at auto-zero | -141 | +1022 | 440 |
| The same, with 22 x (VMID - VMID at auto-zero) taken off VOUT | +453 | +290 | 372 |
| A damped sinusoid fitted to that VOUT over the 16 periods | | | 247 (Q 24.66) |

The comparator adds 273 ppm to VOUT's own crossings in the circuit against the model's 223 ppm, so only about 50 ppm of the gap is the comparator. Of the 265 ppm between VOUT and the model's crossings, about 70 ppm and nearly all of the rise and fall split come from VMID. Each rising COMP edge leaves VMID about 0.33 mV high 300 ns later (0.04 mV after a falling edge), and the integrator carries that to VOUT about 22 times at code 1, so the next crossing moves. The fitted ring-down itself is 247 ppm (205.6 ppm of damping at its fitted Q and about 41 ppm of pulling), and the 125 ppm between the fit and the crossings is most likely a chirp early in the window, while the integrator still settles from the release. The model carries neither the comparator's kick into VMID nor that chirp, which is why its crossings read low. The model change belongs with the model's figures; this note records the split.

## Whole-circuit runs slowed by the board's clock
The whole circuit took its analog step from the bench's 50 MHz PULSE clock, although only the sequencer reads CLK, and a clean-clone CI run on another machine timed out on the reference, short and test-mode decks. `benches/whole.inc` now makes CLK in the digital domain: a NAND whose output feeds one input oscillates with its 10 ns delay once its enable rises at 5.5 ns, so its edges fall on the mid-points of the former clock's. Without that clock's breakpoints the analog step grows up to the tran's maximum step, and the figures then depend on that step, so each deck carries its own `max_step`.

Side by side on the same machine (ff_hot, commit db8efbe, eight simulations at once), the short deck's ngspice run took 765 s with the PULSE clock and the former default step of 10 ns, and 360 s with the digital clock at 1 ns, 2.1 times faster.

## Convergence of the maximum step
`make convergence` runs each whole-circuit deck at its step and at half of it, and once more at its step with the PULSE clock, through `signoff sim` on copies of the decks (build/convergence/), and compares every figure that a binding row reads against a tenth of that row's margin. It was run on commit db8efbe, with the comparator as its new extracted layout and the thresholds before the held chain.

| Deck, corner | Step | Figure | At the step | At half | With PULSE | Tenth of the margin | Verdict |
|---|---|---|---|---|---|---|---|
| ref, tt | 2 ns | f_error_ppm | -36.07 | -36.07 | -36.07 | 146 | converged |
| | | supply_ua | 122.47 | 122.47 | 122.47 | 5.75 | converged |
| | | integrating_ua | 118.56 | 118.55 | 118.55 | 0.145 | converged |
| short, ff_hot | 1 ns | period_error_ppm | 749.3 | 743.0 | 743.0 | 45.7 | converged |
| | | agreement_ppm | 345.9 | 339.7 | 339.7 | 6.0 | missed by 0.3 ppm |
| | | count_error | 0.18 | -0.315 | -0.315 | 0.069 | missed: MF 802 against 801 |
| testmode, ff_hot | 1 ns | m_count | 799 to 800 | 799 to 800 | 799 to 800 | 0 at 799 | converged, did not move |
| absent, tt | 2 ns | err_flag | 1 | 1 | 1 | | converged |

The decks ran at these steps: ref and absent at 2 ns, short and testmode at 1 ns; the absent deck has run at 1 ns since the time reversal recorded below. Two misses stand. The short case's agreement moves by 6.3 ppm when the step halves, 0.3 ppm more than a tenth of its 60 ppm margin, and its count error moves by half a count, because MF's last edge lies within a fraction of a nanosecond of a clock edge at ff_hot, so one count decides it. A further halving would double the short deck's CPU time in every CI run. The test mode's M is 799 at one tone at every step, on the row's bound, so it has no margin; it did not move, which the script takes as converged. The PULSE clock gave the same figures as the digital one at each chosen step except in the short case, where it gave exactly the half step's figures (743.0 against 749.3 ppm), so the clock adds nothing beyond the step's own difference. The digital clock's runs took 441, 476, 596 and 127 s of CPU (short, ref, testmode, absent) against 1101, 1954, 1574 and 527 s with the PULSE clock at the same step. The first report of this run also marked figures that sat on a bound and did not move, and printed ranges such as the test mode's two M values, as not converged; the table above is read from the same run logs with the script as corrected since.

Below the chosen steps the digital clock has one more hazard. At 2 ns in the test mode and 4 ns in the absent case, ngspice took back time steps that the co-simulator had already run, and Icarus's shim printed "time reversal". `daerc/cosim_log.py` counts that line as a d_cosim warning, so such a run fails its warnings row.

The reference case with Q (`benches/ref_q.sp`, 1.33 ms to DONE) is not part of `make convergence`. At ff, 85 C and 1.62 V it read N1 61 and N2 16 at 4 ns and N1 62 and N2 17 at 2 ns, the same Q (+2.0%), and f -192 and -36 ppm, one count of M + MF apart. The 4 ns run printed three d_cosim warnings ("XSPICE time is behind vtime"), so the deck runs at 2 ns, the reference deck's step, where it printed none. A 1 ns run was stopped at 584 us after two hours, and its figures were never read.

The first convergence runs set the step with `signoff sim ... --at max_step=`. Four reference runs made that way ended in ERR at 351 us, while the very same run deck passed when ngspice ran it directly (four times) and through `signoff sim` without `--at` (twice). The cause was not found; the convergence run therefore writes a deck copy for each step instead of using `--at`.

## Test mode stopped by its time limit in CI
The CI run of commit 5c77899 on another machine stopped the test-mode deck at its 40-minute limit at all three corners, and the whole run failed after 70 minutes. Alone on this machine, with six other simulations beside it, one run at tt took 1341 s of CPU (ref 1098 s, short 965 s with its block runs, absent 354 s; commit 7d8381f), so the former limits were less than twice the deck's own time. The limits are now 60 minutes for the test mode and the reference case and 45 for the short case. A 2 ns step in the test mode would halve its time, but a run at ff_hot printed "time reversal" in the Icarus shim at 87.6 us, as the convergence run had, so the deck stays at 1 ns.

## One short-case run in ten ended in ERR
Of ten runs of the short case at tt from identical files (deck, netlists, sequencer image, ngspice settings), one ended with ERR at 159.4 us: after the release the sequencer saw no COMP edge, where the other nine read the same counts as CI (period error 724.2 ppm, M 799, count error -0.3). The failing run had six other simulations beside it; six of the passing ones ran six at a time, two side by side and one in the CI run of commit 5c77899. Nothing in its log differs before the release. The cause was not found; its waveforms were not kept. A run that fails this way fails its row in CI rather than passing.

## Absent resonator at 2 ns stopped on a time reversal
The clean-clone CI run of commit b03f1f5 (OTA with Rz 32 kOhm and Cc 0.24 pF) failed on `absent_resonator_err` at ff_hot: ngspice printed two "time reversal" errors from the Icarus shim at 58.05 us, and signoff takes such a line as a failed run. A second run of the same deck at ff_hot stopped at the same two times, so it follows from the circuit and the step, not from the machine. The change of the OTA's compensation moved the analog steps; the convergence run had seen the same hazard in this deck at 4 ns and in the test mode at 2 ns. The deck now runs at 1 ns, as the short case and the test mode do: ERR 1 and 0 d_cosim warnings at tt, ss_cold and ff_hot (`signoff sim`, 604, 447 and 584 s each with four runs side by side). The reference deck still runs at 2 ns, where it printed no warning at any corner in the same CI run; the whole CI was not run again after this change.
