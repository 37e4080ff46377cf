# DAERC ring-down readout

DAERC reads a piezoelectric MEMS resonator by its ring-down. It drives the resonator close to its mode from a 0 to 100 mV square wave, releases it, integrates the ring-down current on a pin-set C_int and counts the comparator's edges with the 50 MHz clock. Two counts of the same ring-down give the frequency, and two more ring-downs counted above a 50 mV and a 200 mV threshold give the quality factor:

    f = f_clk * 2N / (M + MF)        Q = pi * (N1 - N2) / ln 4

The IP runs from one 1.62 to 1.98 V analog supply over -20 to 85 C, from a 50 MHz clock and a 10 uA bias current. It reads resonators from 0.1 to 2 MHz with Q from 50 to 600 and R_m from 50 to 500 kOhm, with C_p of 2.5 pF or more. The comparator is auto-zeroed on the settled integrator level before each measurement, so the integrator's release level and the comparator's offset drop out of the counts.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| VDDD, VSSD | supply | sequencer supply |
| IBIAS | in | 10 uA sunk by the board from the on-chip PMOS diode |
| EN | in | master enable, synchronised by the sequencer; START is ignored while EN is low, and EN falling during a measurement ends it with ERR |
| EXC | in | drive, 0 to 100 mV square wave through 1 kOhm, at DRV's frequency and phase |
| RES_P, RES_N | analog | resonator; RES_P is held at VSSA outside the excitation, RES_N is the integrator's virtual ground |
| TEST | in | test tone, through 0.1 pF on chip |
| CLK, RST_N | in | 50 MHz clock, asynchronous reset (low) |
| START | in | starts a measurement; in test mode a second pulse says the tone is on |
| TMODE, QEN, NSEL | in | test mode, measure Q, N = 64 when high (16 when low) |
| DIV[8:0] | in | drive period in clocks, 25 to 500; out of range raises ERR and nothing starts |
| EXC_LEN[2:0], SETTLE_LEN[2:0] | in | excitation and settle of 16 x 2^code drive periods |
| CINT[2:0] | in | C_int = 0.15 pF x code (code 0 acts as 1) |
| SCK | in | shift clock for SDO |
| DRV | out | drive timing, CLK/DIV, for the board's 0 to 100 mV source |
| BUSY, READY, DONE, ERR, QV | out | status; QV is high when N2 >= 2 |
| M[15:0], MF[15:0] | out | clocks over N rising-edge and N falling-edge periods |
| N1[9:0], N2[9:0] | out | periods above the 50 mV and the 200 mV tap |
| SDO | out | M, MF, N1, N2, MSB first, one bit a SCK rising edge |

## Measurement sequence

The analog core is asleep between measurements. START (with EN high) raises the sequencer's internal AON, which powers every analog block, and the sequencer waits WAKE = 1000 clocks (20 us) while VMID, the integrator and the bias branches settle. It then raises HOLD, which freezes the VMID reference until DONE, and runs the steps below. Every excitation starts and ends on a DRV rising edge, and PHI1D releases the integrator (5 DIV + 2)/4 clocks after the excitation ends. Each step but the last ends with a settle of 16 x 2^SETTLE_LEN drive periods, so every excitation starts from a quiet resonator.

| Step | What happens | Length |
|---|---|---|
| Wake | AON high, HOLD low, the helper holds VOUT at VMID | WAKE = 20 us |
| Prime | excitation, release, settle | T_step = (16 x 2^EXC_LEN + 16 x 2^SETTLE_LEN + 1.25) x DIV / f_clk |
| Auto-zero | at the end of the prime's settle, TAP = 0, PHIAZ for 128 clocks, PHIAZ2 4 clocks longer | inside the prime's settle |
| Frequency | excitation and release as in the prime; M and MF count N periods from the first edge 2 us and two edges after the release | T_step, or up to the count's end when it is the last step |
| Q (QEN high) | the same at TAP = 1 (N1) and at TAP = 2 (N2); each counts rising edges until none has come for 2 drive periods | T_step each, the last one up to the count's end |
| Done | DONE rises when the last count ends, AON and HOLD fall, the counts are held on the pins and on SDO | |

The resonator still rings when DONE rises. The sequencer therefore counts 16 x 2^SETTLE_LEN drive periods from the last release, with the analog asleep, and the next excitation waits for that count. A START that comes during it is accepted and the wake runs beside it, so a new measurement may be started as soon as DONE rises. The same quiet count follows an ERR and an EN abort.

To abort a measurement, take EN low. The sequencer then clamps the integrator (PHI2 falls and PHI1D rises, two clocks), raises ERR and DONE, puts the core to sleep and starts the same quiet count from the abort, so the next START is safe at once. RST_N clears the quiet count with everything else, because a quiet count at every reset would also hold the first START after power-up for up to 2048 drive periods. After an RST_N during a measurement the board must therefore wait 16 x 2^SETTLE_LEN drive periods of the settings that were running before it raises START again (the sequencer bench's `reset_in_excitation` case shows the prime after that wait). AON falls only once PHI2 is low and PHI1D high, so the core never sleeps while it is released.

A measurement with Q takes WAKE plus about 4 T_step less one settle, and 2 T_step less one settle without. For the reference resonator (1 MHz, Q 100, R_m 100 kOhm) at the pins of the next section, T_step is 385 us, and a measurement with Q takes about 1.33 ms.

ERR is raised, and no frequency may be taken, when a half period falls outside DIV/2 +- DIV/4 clocks, a period outside DIV +- DIV/4, no edge comes within 4 drive periods of the start of a count window, or a count does not end within 2(N + 4) drive periods. An absent resonator, an oscillating loop or noise therefore ends in ERR.

## Choosing the pins

The pins follow from the resonator's expected frequency, Q and R_m by these rules. `daerc/model.py` (`choose_pins`) applies them, and `make measure` prints them for a resonator.

1. DIV is f_clk / f rounded to the nearest clock. The drive is then up to half a clock step off the resonance, which is 1% at 2 MHz. A high-Q resonator that far off the drive builds up a small ring-down.
2. SETTLE_LEN is the smallest code whose settle is at least 8 time constants, 16 x 2^SETTLE_LEN >= 8Q/pi drive periods.
3. EXC_LEN starts at the smallest code whose excitation is at least 3 time constants.
4. C_int is the code that gives the largest ring-down whose peak stays within 0.56 V of VMID at 1.62 V, with 140 mV of that allowed for the release level (the largest release level with the OTA's 3 sigma offset, at code 1). VMID sits at 0.44 VDDA, where the OTA keeps 40 dB of gain at 1 MHz over that whole swing at the slow, cold corner (`ota_gain_at_swing`). Where no code keeps the peak inside, EXC_LEN is shortened until one does.
5. NSEL is high (N = 64) when the ring-down stays above 20 mV for 68 periods, and low (N = 16) when it does so for 20. A ring-down that does not last 20 periods cannot be read.
6. QEN may be high when the ring-down is still 10% above the 200 mV tap one period after the release, with C_int at the kit's high MIM capacitance and the tap at the highest supply. The 10% is for the OTA's finite gain. At the high cap corner the 0.15 pF unit is 14.0% above nominal, and the ring-down scales as 1/C_int. At 1.98 V T200 sits up to 222.6 mV above VMID (ff_hot, 20 mismatch samples). With nominal C_int the ring-down must therefore be at least 279 mV one period after the release. Otherwise Q is not read.

At 1 MHz and Q 100 the rules give the following. Q is read up to 200 kOhm of this sweep, and not from 300 kOhm on. The edge lies near 211 kOhm, where the ideal integrator's ring-down is 279.8 mV one period after the release.

| R_m | C_int code | EXC_LEN | SETTLE_LEN | N | ring-down | Q read |
|---|---|---|---|---|---|---|
| 50 kOhm | 3 | 2 | 4 | 64 | 348.8 mV | yes |
| 75 kOhm | 2 | 2 | 4 | 64 | 351.7 mV | yes |
| 100 kOhm | 2 | 3 | 4 | 64 | 299.2 mV | yes |
| 150 kOhm | 1 | 2 | 4 | 64 | 347.6 mV | yes |
| 200 kOhm | 1 | 3 | 4 | 64 | 295.7 mV | yes |
| 300 kOhm | 1 | 3 | 4 | 64 | 197.6 mV | no |
| 400 kOhm | 1 | 3 | 4 | 16 | 148.4 mV | no |
| 500 kOhm | 1 | 3 | 4 | 16 | 118.8 mV | no |

The ring-down is the model's amplitude at the frequency release at tt, from the model bench's R_m sweep in the CI run of commit 5c77899; the pins do not depend on the corner, because the swing rule takes the lowest supply and the Q rule the highest supply and MIM capacitance. The table is printed by `python3 doc/tables.py` from that run's folder, and a model run at tt with this Q rule prints the same table.

For example, `make measure F=1.2e6 Q=150 RM=200e3 CORNER=ss_cold` picks DIV 42, N = 64, EXC_LEN 2, SETTLE_LEN 5 and CINT 1. The drive is then 0.8% below the resonance, 1.2 times the resonator's bandwidth, and the ring-down of about 130 mV does not pass the 200 mV tap twice, so the command says that Q is not read and gives the frequency alone. `make measure ... SIM=transistors` runs the same case on the whole circuit instead of the model (minutes for each ring-down).

## Test mode

With TMODE high the resonator is replaced by a tone on TEST, coupled through 0.1 pF, and C_rep is switched onto the virtual ground in place of C_p. After auto-zero the sequencer raises READY. The tester then applies a 1 MHz tone centred on the TEST pin's DC level and pulses START, and the sequencer counts M and MF over 16 periods and N1 and N2 over 32 periods each, raises DONE and shifts the counts out on SDO. Set DIV = 50 and CINT = 1.

| Tone (peak) | M, MF | N1 | N2 | QV |
|---|---|---|---|---|
| 180 mV | 800 +- 1 | 32 +- 1 | 0 | low |
| 450 mV | 800 +- 1 | 32 +- 1 | 32 +- 1 | high |

A part passes when it is inside both windows. Without a tone the sequencer ends in ERR.

## Supply, sleep and energy

Between measurements the analog core is asleep: the bias tree's input branch is open, the threshold string, the sample divider and the VMID buffer are switched off, and the comparator holds its nodes at defined levels, while the board's IBIAS sink stays connected. After 50 ms of sleep with EN high the core draws 0.0025 uA from VDDA at tt and at most 0.33 uA at ff_hot, and COMP makes no edge from 1 us after AON falls to the end of that sleep at any corner (`standby`, whole core with a mirror sink on IBIAS, taken from a transient, the CI run of commit 5c77899). START wakes it. VMID, VOUT and every bias branch are within 0.1 mV and 1% of their final values 9.9, 12.4 and 9.6 us at tt, ss_cold and ff_hot after AON rises (`wake`, the same run), so the sequencer's 20 us wake keeps 1.6 times the slowest corner.

While integrating, the core draws 118.6 uA at tt (the reference run's frequency count, `integrating_current`), and 123.1 uA on average from START to DONE (`supply_current`), both from the CI run of commit 5c77899. At the reference resonator's pins with Q (about 1.33 ms from START to DONE) that mean current gives about 290 nJ of analog energy, and 130 nJ for the frequency alone (about 0.60 ms); the current in the Q steps has not been simulated apart.

The supply may move during a measurement. VMID is sampled from a 0.44 VDDA divider onto a held capacitor when the wake ends and buffered from it until DONE, so VG and T0 no longer follow VDDA while RES_P is held at VSSA. At code 1, a VDDA step after auto-zero moves VOUT - VTH at T0 by 0.23, 0.22 and 0.29 mV per mV at tt, ss_cold and ff_hot, and ripple at 1 MHz by 0.11, 0.10 and 0.12 mV per mV (`supply_step`, the CI run of commit 5c77899). The held VMID no longer follows a supply move: over 120 ms, the longest auto-zero-to-last-count interval that the pins allow (DIV 500, EXC_LEN and SETTLE_LEN 7), with a +15 mV, a -15 mV or no VDDA move after HOLD, its droop reaches the comparator as at most 0.006, 0.006 and 0.015 mV at tt, ss_cold and ff_hot, and 0.090 mV over 20 mismatch samples at ff_hot (`vmid_droop`, the same run). At 1.62 V and ff_hot the step figure is 0.317 mV per mV (a crossing run outside CI). The T50 and T200 taps stay string taps above the held VMID, so they move by 1/20 and 4/20 of a VDDA step. A supply change dV between auto-zero and the last Q count therefore moves Q by about ((r + 0.2)/200 - (r + 0.05)/50) x dV / ln 4, with r the step figure above and dV in mV: 0.25, 0.24 and 0.31% of Q per mV at tt, ss_cold and ff_hot, and 0.34% at ff_hot and 1.62 V. The reference case's model Q error is 2.55, 2.55 and 4.82% at tt, ss_cold and ff_hot, and 4.82% at ff_hot and 1.62 V (`ref_q_error_model`, `ref_q_error_model_lowv`, the CI run of commit b03f1f5). The sum is largest at ff_hot and 1.62 V, where 4.82% plus 0.34% per mV reaches the 8% limit at 9.3 mV, so **VDDA must stay within +-9 mV from the end of the wake to the last Q count** (7.9% at 9 mV). A +-15 mV move stays inside 8% at tt and ss_cold (6.3% and 6.1%) but not at ff_hot (9.5%) or at ff_hot and 1.62 V (10.0%). The droop runs show that a move of up to 15 mV after HOLD costs the held level nothing at any SETTLE_LEN, and at code 1, the worst code for droop, it stays below 0.1 mV at the comparator, so the limit is set by the string taps alone; at higher codes the step figure and the droop both fall as C_p/C_int. The frequency reading is not affected, because the two-edge mean cancels a threshold offset.

The sequencer's supply is not simulated in ngspice. The stock flow's `report_power` on the routed sequencer (`make seq-flow` at commit 0ffab1c) gives 1.77 mW with the slow Liberty and 2.79 mW with the fast one at 50 MHz, with OpenSTA's default activity on the data nets and no activity from simulation. The clock tree's share, 0.56 mW with the slow Liberty, does not depend on that activity. The sequencer has no clock gate yet, so it draws that power whenever CLK runs.

## Performance

Every row of the specification and of the project's configuration, at each corner where it runs. Each figure says where it comes from:

- E: transistors in ngspice, with the OTA, helper, C_int bank and comparator as their extracted layouts and the bias tree, thresholds and front end from their schematics (signoff's `spec/values.csv` calls such a netlist schematic, because not every block is drawn);
- S: transistors, a bench of undrawn blocks alone (schematic);
- M: the model, with its parameters from block runs on the E netlist at the same corner;
- RTL: the sequencer in Icarus, or alone in d_cosim; routed: the sequencer through the stock OpenROAD flow (`flow/run.sh`), with setup timed at the slow Liberty corner and hold at the fast one; both run under signoff at one corner.

The E, S, M, RTL and routed figures come from `.ci/run` on a clean clone of commit b03f1f5 with an empty HOME (81 min 30 s on 8 cores, faults included, nothing else on the machine). That run failed on `absent_resonator_err` at ff_hot, where the deck at its former 2 ns step stopped on a time reversal in the Icarus shim; its figures in the table come from `signoff sim` runs of the deck at 1 ns on commit b03f1f5 with that change, at the three corners. Ranges are over 20 fixed-seed mismatch samples, or over the two tones of the test mode. The table is printed by `python3 doc/tables.py build/signoff/daerc`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Comparator period error against series resonance over 16 cycles, short case, extracted core (transistors) (`short_period_error`) | -1200 to 1200 ppm | 714.9 (E) | 746.1 (E) | 739.9 (E) |
| Sequencer count of the short case against the comparator's own edges (transistors) (`short_count`) | -1 to 1 counts | -0.2925 (E) | -0.3175 (E) | 0.1875 (E) |
| Test-mode M for a 1 MHz tone at N = 16 (transistors) (`testmode_m`) | 799 to 801 counts | 800 (E) | 800 (E) | 799 to 800 (E, 2 values) |
| Frequency error of one measurement, reference case, N = 64 (transistors) (`ref_f_error`) | -1500 to 1500 ppm | -36.07 (E) |  |  |
| Mean analog supply current over a measurement (transistors) (`supply_current`) | 180 uA max | 123.1 (E) |  |  |
| Residual at the 0 mV tap after auto-zero, fixed-seed mismatch (extracted) (`residual_after_az`) | -3 to 3 mV | -0.2159 to -0.1094 (E, 20 values) |  |  |
| Residual at the 0 mV tap after auto-zero, nominal devices at every corner (extracted) (`residual_after_az_corners`) | -3 to 3 mV | -0.1811 (E) | 0.0594 (E) | -0.381 (E) |
| Comparator offset before auto-zero, fixed-seed mismatch (reported) (`offset_before_az`) | none, reported, stretch | 6.52 to 24.71 (E, 20 values) |  |  |
| Integrator OTA loop phase margin, worst over C_int codes and modes (`ota_phase_margin`) | 45 deg min | 50.68 (E) | 49.29 (E) | 47.13 (E) |
| Helper precharge loop phase margin, worst over C_int codes (`helper_phase_margin`) | 45 deg min | 74.09 (E) | 91.34 (E) | 61.2 (E) |
| Comparator preamp loop phase margin during auto-zero (`az_phase_margin`) | 45 deg min | 80.03 (E) | 72.7 (E) | 83.14 (E) |
| Bias tree start-up to 95% of every branch current (`bias_startup`) | 10 us max | 0.03062 (E) | 0.02984 (E) | 0.02249 (E) |
| Frequency error, reference case, N = 64, best C_int code (model) (`ref_f_error_model`) | 1500 ppm max | 192.4 (M) | 348.8 (M) | 348.8 (M) |
| Frequency error, reference case, stretch (model) (`ref_f_error_model_stretch`) | 1000 ppm max, stretch | 192.4 (M) | 348.8 (M) | 348.8 (M) |
| Q error, reference case (model) (`ref_q_error_model`) | 8 % max | 2.55 (M) | 2.55 (M) | 4.82 (M) |
| Q error over Q 200 to 600, stretch (model) (`high_q_error_model_stretch`) | 4 % max, stretch | 7.09 (M) | 6.63 (M) | 7.54 (M) |
| Frequency error at 1 MHz over R_m 50 to 500 kOhm, each at its best C_int code (model) (`rm_f_error_model`) | 2000 ppm max | 312.4 (M) | 312.4 (M) | 312.4 (M) |
| Model against transistors on the short-case period error (`short_model_agreement`) | 400 ppm max | 298.6 (M) | 275.3 (M) | 380 (M) |
| Self-checking sequencer bench around the model (`sequencer_bench`) | 0 failures max | 0 (RTL) |  |  |
| Outputs unknown after reset in Icarus (`sequencer_reset`) | 0 outputs max | 0 (RTL) |  |  |
| Routed sequencer on sky130_fd_sc_hd, router violations (`sequencer_routing`) | 0 violations max | 0 (routed) |  |  |
| Worst setup slack at 50 MHz, slow and fast corners, 5% derate (`sequencer_setup_slack`) | 0 ns min | 6.431 (routed) |  |  |
| Worst hold slack, slow and fast corners, 5% derate (`sequencer_hold_slack`) | 0 ns min | 0.211 (routed) |  |  |
| Release level with +-3 mV forced OTA offset, precharge and release (extracted OTA, helper and bank) (`release_level_offset`) | 100 mV max | 127.6 (E) | 128.9 (E) | 134.5 (E) |
| d_cosim warnings of a co-simulation out of step with the analog time steps, short case (transistors) (`short_cosim_warnings`) | 0 warnings max | 0 (E) | 0 (E) | 0 (E) |
| d_cosim warnings, test mode (transistors) (`testmode_cosim_warnings`) | 0 warnings max | 0 (E) | 0 (E) | 0 (E) |
| d_cosim warnings, reference case (transistors) (`ref_cosim_warnings`) | 0 warnings max | 0 (E) | 0 (E) | 0 (E) |
| Frequency error of one measurement, reference case, N = 64, at every corner (transistors) (`ref_f_error_corners`) | -1500 to 1500 ppm | -36.07 (E) | -192.4 (E) | -36.07 (E) |
| Q error, reference case, ff at 85 C and 1.62 V, block runs at that crossing (model) (`ref_q_error_model_lowv`) | 8 % max |  |  | 4.82 (M) |
| M over 16 periods of a 1.0009 MHz comparator stand-in through d_cosim (`cosim_smoke_count`) | 799 to 801 counts | 800 (RTL) |  |  |
| VOUT drift with the resonator at rest after release, worst over C_int codes (extracted OTA, helper and bank) (`integrator_drift`) | -10 to 10 uV/us | 1.051 (E) | 0.848 (E) | 1.062 (E) |
| T200 over T50, both above VMID through the mux, fixed-seed mismatch; the Q formula takes ln 4 (schematic) (`tap_ratio`) | 3.98 to 4.02 ratio | 3.99 to 4.01 (S, 20 values) |  |  |
| Integrator OTA loop phase margin, worst over C_int codes and modes, comparator counting with A floating on C_AZ, at both ends of the supply and temperature range (extracted OTA, helper, bank and comparator) (`ota_phase_margin_range`) | 45 deg min | 49.41 to 50.73 (E, 4 values) | 49.29 to 52.75 (E, 4 values) | 47.13 to 47.63 (E, 4 values) |
| OTA gain at 1 MHz with the code-7 load; 46 dB is the plan's 200 MHz gain-bandwidth (extracted OTA) (`ota_gain_bandwidth`) | 46.02 dB min, stretch | 44.48 (E) | 43.98 (E) | 44.62 (E) |
| OTA input offset, 3 sigma about the mean over 20 fixed-seed samples; 3 mV is the plan's budget (extracted OTA) (`ota_offset_spread`) | 3 mV max, stretch | -3.81 (E, 3sigma of 20 samples) |  |  |
| Swing left at the ring-down's peak, reference amplitude at code 1, with the OTA and helper mismatch (extracted OTA, helper and bank) (`release_headroom_code1`) | 0 mV min, stretch |  | 2.859 to 133.7 (E, 20 values) |  |
| Noise at the comparator input at CINT = 1, integrator from 10 kHz and the comparator's preamp, rms; 1 mV is the plan's budget (.noise estimate) (`noise_at_comparator`) | 1 mV max, stretch | 1.624 (M) | 1.495 (M) | 1.916 (M) |
| ERR high at the end of a measurement with RES_P and RES_N open (transistors) (`absent_resonator_err`) | 1 flag min | 1 (E) | 1 (E) | 1 (E) |
| OTA gain at 1 MHz with VOUT at either edge of the swing that the C_int rule allows, code-7 load (extracted OTA) (`ota_gain_at_swing`) | 40 dB min |  | 41.15 (E) |  |
| Q error of a measurement started straight after the DONE of another, 1 MHz, Q 100, R_m 75 kOhm at its datasheet pins, worst of 10 seeds (model) (`q_error_after_done_model`) | 8 % max | 4.82 (M) | 2.55 (M) | 4.82 (M) |
| Mean VDDA current over the frequency count of the reference case, integrator released and comparator counting (transistors) (`integrating_current`) | 120 uA max | 118.6 (E) |  |  |
| VDDA current with EN high and AON low, whole core, bench IBIAS sink connected (transistors) (`standby_current`) | 1 uA max | 0.00252 (E) |  |  |
| VDDA current with AON low at every corner, printed against the typical corner's limit (transistors) (`standby_current_corners`) | 1 uA max, stretch | 0.00252 (E) | 0.000394 (E) | 0.326 (E) |
| AON to VMID and VOUT within 0.1 mV and every bias branch within 1% of final, whole core as load (transistors) (`wake_time`) | 20 us max | 9.916 (E) | 12.36 (E) | 9.634 (E) |
| Move of the comparator's trip point over 1 ms of hold 100 mV below the stored level after auto-zero, mean of a rising and a falling ramp (extracted comparator) (`offset_droop`) | -1 to 1 mV |  |  | 0.2165 (E) |
| Move of the comparator's trip point over 1 ms of hold 100 mV below the stored level after auto-zero, ff at 85 C and 1.62 V (extracted comparator) (`offset_droop_lowv`) | -1 to 1 mV |  |  | 0.2019 (E) |
| COMP edges from 1 us after AON falls to the end of a 50 ms sleep, whole core (transistors) (`comp_edges_asleep`) | 0 edges max | 0 (E) | 0 (E) | 0 (E) |
| Change of VOUT - VTH at T0 per mV of a 10 mV VDDA step after auto-zero, code 1, drift before the step removed (extracted OTA, helper, bank and comparator; bias, thresholds and front end schematics) (`supply_step_rejection`) | 1 mV/mV max | 0.2306 (E) | 0.2214 (E) | 0.2918 (E) |
| Amplitude of VOUT - VTH at T0 per mV of 1 MHz VDDA ripple after auto-zero, code 1, resonator at rest (extracted OTA, helper, bank and comparator; bias, thresholds and front end schematics) (`supply_ripple_rejection`) | 3 mV/mV max | 0.1395 (E) | 0.1307 (E) | 0.1462 (E) |
| Droop of the held VMID over 120 ms, the longest auto-zero to last count at DIV 500 and EXC_LEN = SETTLE_LEN = 7, times C_p/C_int at code 1, worst of a +15 mV, a -15 mV and no VDDA move after HOLD; the budget is at ff_hot (thresholds and front end schematics, extracted comparator) (`vmid_hold_droop`) | 1 mV max | 0.0064 (E) | 0.0064 (E) | 0.01493 (E) |
| Held VMID droop over 120 ms times C_p/C_int at code 1, worst of the three supply moves, fixed-seed mismatch (thresholds and front end schematics, extracted comparator) (`vmid_hold_droop_mismatch`) | 1 mV max |  |  | 0.0064 to 0.0896 (E, 20 values) |
| Largest difference of GUARD from HN across the held node's switch junction from auto-zero to the last count, worst of the three supply moves, fixed-seed mismatch (thresholds and front end schematics, extracted comparator) (`vmid_guard_error`) | 0.1 mV max |  |  | 0.00756 to 0.07271 (E, 20 values) |

At ff, 85 C and 1.62 V, a crossing that the specification's range allows and no locked corner holds, the reference case with Q reads N1 62 and N2 17 on the whole circuit, a Q error of +2.0% (`make ref-q`, extracted core, commit e53f19a, run outside CI because it takes about an hour of one core). The comparator's trip point moves by 0.20 mV there over 1 ms below the stored level (`offset_droop_lowv`), and the model reads 4.82% (`ref_q_error_model_lowv`, the CI run of commit b03f1f5).

One row that gates is missed: `release_level_offset` (100 mV) stands in the pending list with four recorded attempts as out of reach with this architecture; the release budget in the C_int rule above carries the 140 mV instead. Of the stretch rows, which gate nothing, the Q error over Q 200 to 600 (7.5% against 4%), the noise at the comparator (1.9 mV against 1 mV), the OTA gain at 1 MHz at ss_cold (44.0 dB against 46.02; the Miller capacitor that holds the OTA loop's margin with the comparator counting took 1.6 dB of it) and the OTA offset spread (3.4 mV against 3 mV) are missed.

## Design notes

The virtual ground VG must not leak, because the integrator turns any current into a drift of VOUT between auto-zero and each count. Every junction on VG therefore faces VMID rather than a rail: the clamp and the C_rep switches sit in isolated p-wells on VMID (or on rep_mid, which is VMID outside test mode), and the clamp pfet's n-well is on VMID. VOUT then drifts about 1 uV/us at every corner with the resonator at rest (`integrator_drift`).

VMID is driven by a follower from a held capacitor C_H (8 pF). While HOLD is low, C_H follows a 0.44 VDDA divider through a chain of three switches on one slowly falling gate. The hold switch's source and isolated p-well sit on a second held node, GUARD (24 pF), whose own switch sits on a third, OUTER (8.1 pF), and OUTER's switch on DBUF. A small follower of the divider drives DBUF while the chain samples, and once the gate is low DBUF is taken from VMID. The junction on the held node then sees only GUARD's difference from it, which stays within 0.1 mV over mismatch because nothing is driven onto GUARD and OUTER moves only by the buffer's offset times a slow leak. A supply move after HOLD therefore no longer reaches the held level through the switch, and the gate's slow ramp leaves only a small hold step. The threshold string keeps running with VMID as its sixteenth tap, so T50 and T200 stay one and four units above the held VMID and their ratio stays exactly 4 by matching (`tap_ratio`). The follower, not C_H, takes the drive current that the clamp returns into VMID during each excitation. VMID sits at 0.44 VDDA because the OTA's pfet output stage needs more headroom than its nfet sink.

The drawn cells are matched as follows. The OTA's input pair is one ten-finger device in the order AABBBBAA with dummies, its mirror the same, and its tail, output sinks and the stacked 2.5 uA diode share one common-centroid row. The C_int bank is a 5 x 5 array of units with the groups 4 2 4 / D 1 D / 4 2 4 in the middle and a ring of dummies, VG on metal 5 leaving away from VOUT. The comparator's pair and mirror are interdigitated with dummies, and C_AZ and C2 have their top plates on A and G2. The comparator takes AON. While it is low, A and G2 are tied to VSSA through their own T-switches with the middle nodes pulled down, and D3 is pulled low, so COMP rests high and no node floats through mid-rail; while AON is high no device with a rail across it touches A or G2. The self-bias switch has an nfet alone on G2, because C2 lifts G2 to about VDDA - 0.2 V whenever VOUT sits below the stored level, and a pfet with its gate at VDDA would drain it there. The helper's pair is split ABBA.

The OTA is a two-stage Miller amplifier, 40 uA in each stage, with Rz 32 kOhm and Cc 0.24 pF. Its loop is judged with the comparator counting, so that VOUT sees C_AZ in series with the floating A and the preamp gate, at every C_int code in both modes and at both ends of the supply and temperature range (`ota_phase_margin_range`). The worst case is code 7 in test mode, where the crossover reaches 28 to 38 MHz and the pole of Rz with the Miller node's capacitance, near 80 MHz, sets the margin; the thinnest crossing is ss at 1.62 V, -20 C with low resistance and capacitance (45.6 deg, crossings document).

The whole-circuit decks share `benches/whole.inc`. It runs the sequencer inside ngspice through d_cosim (Icarus) with one input and one output vector, makes CLK in the digital domain (a NAND oscillator whose edges sit at the mid-points of a board clock's, because only the sequencer reads it), feeds every sequencer output through 200 Ohm into its gate load, supplies VDDA through 1 Ohm with the board's decoupling, and sinks IBIAS with an NMOS mirror of its own reference. Each run ends 200 ns after DONE. The block decks include the schematics of the undrawn blocks as their fixture. The sequencer's own benches (`benches/seq_bench.sh`) drive COMP from a comparator stand-in and replay the model's COMP edges from `tests/cases/seq/`; a case that misses must be listed with its reason in `tests/seq/listed_misses`.

## Curves

The curves are drawn by `doc/plots.py` from the model bench's output and the short bench's output of the run named under Performance.

![f error against f](plots/f_error_vs_f.png)

![Q error against Q](plots/q_error_vs_q.png)

![f error against R_m, with the C_int code chosen](plots/f_error_vs_rm.png)

![short-case period error at each corner](plots/short_period_error.png)

The drawn cells, from the GDS that their scripts build (`make layout-png`, which draws with `layout/png.py`), and the routed sequencer from the flow's GDS (`make seq-flow-png`):

![OTA](layout/daerc_ota.png)

![helper](layout/daerc_helper.png)

![C_int bank](layout/daerc_cint.png)

![comparator](layout/daerc_comparator.png)

![routed sequencer](layout/daerc_sequencer.png)

## Model

The model in `daerc/model.py` follows one measurement through the blocks, with its parameters from block runs at the same corner in the same signoff run (the benches `model` and `short` run them each time, and nothing is cached).

- Resonator and drive. R_m, L_m and C_m in series are driven from rest by the square wave at DRV through R_m plus 1.5 kOhm (the board's 1 kOhm and the switches), exactly between the drive's edges, for the excitation and the hold until PHI1D falls.
- Integrator. After the release the motional branch is closed by Z_VG, the integrator's input impedance in parallel with C_p. Its natural frequency is the root of L s^2 + (R_m + Z_VG) s + 1/C_m = 0 with Z_VG taken at the ring-down's own frequency, so the pulling is about -Im(Z_VG)/(2 omega L) and the extra damping Re(Z_VG)/(2L). The current splits between C_p and the integrator, and the integrator's transimpedance turns it into VOUT. Z_VG and the transimpedance come from an AC run of the drawn OTA, helper and bank at every code from 90 kHz to 2.2 MHz (`benches/model_integrator.sp`).
- Release. VOUT starts at the release level that the `drift` bench measures at each code and drifts at its rate. The comparator threshold is the prime's ring-down at the end of its settle, where auto-zero stores it, plus the tap, the residual after auto-zero for the Q counts (`offset`) and the drift of the trip point since auto-zero at the rate that the same bench measures over 1 ms with VOUT held 100 mV below the stored level, where it sits through the excitations.
- Start after DONE. A measurement started straight after the DONE of another primes on what is left of the last ring-down after the quiet count, which rings through R_m alone while the core sleeps. At the R_m 75 kOhm pins it reads Q as from rest (`q_error_after_done_model`); with a prime 20 us after the last release instead, the model reads Q -23%, -21% and -23% at tt, ss_cold and ff_hot (`q_error_no_quiet_pct`, the CI run of commit 5c77899).
- Comparator. Each crossing of the threshold is delayed by the comparator's delay at that slope, read from a run of the drawn comparator with 1 MHz sinusoids of 5 to 640 mV after the same auto-zero (`benches/model_comparator.sp`). Noise is turned into time by the slope at each crossing, from seeded draws.
- Sequencer. The edges are counted by `daerc/reduction.py`, which applies the sequencer's edge rules and clock quantisation to M, MF, N1 and N2, and the errors are taken against the resonator's own series resonance and Q.

The noise is an estimate from `.noise`, because ngspice's devices are silent in a transient run. It adds the integrator's output noise from 10 kHz at each code (`model_integrator`) and the comparator's preamp noise with its auto-zero loop closed (`benches/model_noise.sp`), which overstates the bandwidth of the open preamp that compares. At CINT = 1 the estimate is 1.72, 1.56 and 2.03 mV rms at tt, ss_cold and ff_hot (model bench, in the CI run of commit 5c77899): the comparator's 0.68, 0.90 and 0.66 mV with the integrator's 1.57, 1.28 and 1.92 mV, which include the held VMID's buffer noise. It misses the plan's 1 mV budget, a stretch row. The model's seeded cases carry it as jitter at each crossing, so the f and Q errors above include it.

The model leaves out the comparator's charge into VMID and the integrator's large-signal behaviour. On the short case it gives 441, 495 and 389 ppm at tt, ss_cold and ff_hot, against 724, 759 and 743 ppm from the transistors with the extracted core, so the two are 283, 263 and 354 ppm apart, inside the 400 ppm of `short_model_agreement` (CI run of commit 5c77899). The transistors split the two edges far more than the model does (rising and falling periods of -45 and +1494 ppm at tt, -1659 and +3145 ppm at ff_hot). A run of the short deck at ff_hot with its waveforms written out puts about 70 ppm of the gap and most of that split in VMID, which each rising COMP edge kicks by about 0.33 mV and the integrator carries to VOUT 22 times, about 50 ppm in the comparator's in-circuit delay, and the rest in VOUT's own ring-down early in the window (whole-circuit failure notes); none of it is in the model yet.
