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
| EN | in | bias on; START is allowed 12 us after EN |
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

A measurement starts on START with TMODE low and runs the steps below. Every excitation starts and ends on a DRV rising edge, and PHI1D releases the integrator (5 DIV + 2)/4 clocks after the excitation ends. Each step ends with a settle of 16 x 2^SETTLE_LEN drive periods, so every excitation starts from a quiet resonator.

| Step | What happens | Length |
|---|---|---|
| Prime | excitation, release, settle | T_step = (16 x 2^EXC_LEN + 16 x 2^SETTLE_LEN + 1.25) x DIV / f_clk |
| Auto-zero | at the end of the prime's settle, TAP = 0, PHIAZ for 128 clocks, PHIAZ2 4 clocks longer | inside the prime's settle |
| Frequency | excitation and release as in the prime; M and MF count N periods from the first edge 2 us and two edges after the release | T_step |
| Q (QEN high) | the same at TAP = 1 (N1) and at TAP = 2 (N2); each counts rising edges until none has come for 2 drive periods | 2 T_step |
| Done | DONE rises, BUSY falls, the counts are held on the pins and on SDO | |

A measurement with Q takes 4 T_step, and 2 T_step without. For the reference resonator (1 MHz, Q 100, R_m 100 kOhm) at the pins of the next section, T_step is 385 us and a measurement with Q takes 1.54 ms.

ERR is raised, and no frequency may be taken, when a half period falls outside DIV/2 +- DIV/4 clocks, a period outside DIV +- DIV/4, no edge comes within 4 drive periods of the start of a count window, or a count does not end within 2(N + 4) drive periods. An absent resonator, an oscillating loop or noise therefore ends in ERR.

## Choosing the pins

The pins follow from the resonator's expected frequency, Q and R_m by these rules. `daerc/model.py` (`choose_pins`) applies them, and `make measure` prints them for a resonator.

1. DIV is f_clk / f rounded to the nearest clock. The drive is then up to half a clock step off the resonance, which is 1% at 2 MHz. A high-Q resonator that far off the drive builds up a small ring-down.
2. SETTLE_LEN is the smallest code whose settle is at least 8 time constants, 16 x 2^SETTLE_LEN >= 8Q/pi drive periods.
3. EXC_LEN starts at the smallest code whose excitation is at least 3 time constants.
4. C_int is the code that gives the largest ring-down whose peak stays inside the OTA's swing at 1.62 V, 0.25 V from each rail, with 140 mV allowed for the release level (the largest release level with the OTA's 3 sigma offset, at code 1). Where no code keeps the peak inside, EXC_LEN is shortened until one does.
5. NSEL is high (N = 64) when the ring-down stays above 20 mV for 68 periods, and low (N = 16) when it does so for 20. A ring-down that does not last 20 periods cannot be read.
6. QEN may be high when the ring-down passes the 200 mV tap for two periods with 25% to spare. Otherwise Q is not read.

At 1 MHz and Q 100 the rules give the following. Q is read up to 200 kOhm of this sweep, and not from 300 kOhm on.

| R_m | C_int code | EXC_LEN | SETTLE_LEN | N | ring-down | Q read |
|---|---|---|---|---|---|---|
| 50 kOhm | 3 | 2 | 4 | 64 | 349.0 mV | yes |
| 75 kOhm | 2 | 2 | 4 | 64 | 352.5 mV | yes |
| 100 kOhm | 2 | 3 | 4 | 64 | 299.8 mV | yes |
| 150 kOhm | 1 | 2 | 4 | 64 | 351.7 mV | yes |
| 200 kOhm | 1 | 3 | 4 | 64 | 299.1 mV | yes |
| 300 kOhm | 1 | 3 | 4 | 64 | 199.9 mV | no |
| 400 kOhm | 1 | 3 | 4 | 16 | 150.1 mV | no |
| 500 kOhm | 1 | 3 | 4 | 16 | 120.2 mV | no |

The ring-down is the model's amplitude at the frequency release at tt, from the model bench's R_m sweep in the run at commit 0ffab1c (`signoff run signoff/daerc.toml`, about 34 min on 8 cores, faults included); the pins do not depend on the corner, because the rules take the lowest supply. The table is printed by `python3 doc/tables.py` from that run's folder.

For example, `make measure F=1.2e6 Q=150 RM=200e3 CORNER=ss_cold` picks DIV 42, N = 64, EXC_LEN 2, SETTLE_LEN 5 and CINT 1. The drive is then 0.8% below the resonance, 1.2 times the resonator's bandwidth, and the ring-down of about 130 mV does not pass the 200 mV tap twice, so the command says that Q is not read and gives the frequency alone. `make measure ... SIM=transistors` runs the same case on the whole circuit instead of the model (minutes for each ring-down).

## Test mode

With TMODE high the resonator is replaced by a tone on TEST, coupled through 0.1 pF, and C_rep is switched onto the virtual ground in place of C_p. After auto-zero the sequencer raises READY. The tester then applies a 1 MHz tone centred on the TEST pin's DC level and pulses START, and the sequencer counts M and MF over 16 periods and N1 and N2 over 32 periods each, raises DONE and shifts the counts out on SDO. Set DIV = 50 and CINT = 1.

| Tone (peak) | M, MF | N1 | N2 | QV |
|---|---|---|---|---|
| 180 mV | 800 +- 1 | 32 +- 1 | 0 | low |
| 450 mV | 800 +- 1 | 32 +- 1 | 32 +- 1 | high |

A part passes when it is inside both windows. Without a tone the sequencer ends in ERR.

## Supply and energy

The analog supply draws 151.5 uA on average over the reference run at tt, from 12 us to DONE (`supply_current`, extracted core, run at commit 0ffab1c). That run reads frequency alone with EXC_LEN 1 where the pins above have 3; taking its mean current over the 1.54 ms that the reference resonator needs at those pins with Q gives 151.5 uA x 1.8 V x 1.54 ms = 420 nJ, and 210 nJ without Q. The current in the Q steps has not been simulated on its own.

The sequencer's supply is not simulated in ngspice. The stock flow's `report_power` on the routed sequencer (`make seq-flow` at commit 0ffab1c) gives 1.77 mW with the slow Liberty and 2.79 mW with the fast one at 50 MHz, with OpenSTA's default activity on the data nets and no activity from simulation. The clock tree's share, 0.56 mW with the slow Liberty, does not depend on that activity, and it alone is 0.87 uJ over a measurement with Q, twice the analog part. The sequencer has no clock gate, so it draws that power whenever CLK runs.

## Performance

Every row of the specification and of the project's configuration, at each corner where it runs. Each figure says where it comes from:

- E: transistors in ngspice, with the OTA, helper, C_int bank and comparator as their extracted layouts and the bias tree, thresholds and front end from their schematics (signoff's `spec/values.csv` calls such a netlist schematic, because not every block is drawn);
- S: transistors, a bench of undrawn blocks alone (schematic);
- M: the model, with its parameters from block runs on the E netlist at the same corner;
- RTL: the sequencer in Icarus (`make test`), or alone in d_cosim; routed: `make seq-flow`, setup timed with the slow Liberty and hold with the fast.

The E, S and M figures come from the run at commit 0ffab1c (`signoff run signoff/daerc.toml`, about 34 min on 8 cores, faults included); the RTL and routed figures from `benches/seq_bench.sh`, `benches/seq_reset.sh` and `make seq-flow` at the same commit. `.ci/run` on a clean clone of commit 13a56da gave the same `spec/values.csv` line for line, the same model bench figures and the same flow, sequencer-bench and reset figures. Ranges are over 20 fixed-seed mismatch samples. The table is printed by `python3 doc/tables.py build/signoff/daerc --log ...` with those three logs.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Comparator period error against series resonance over 16 cycles, short case, extracted core (transistors) (`short_period_error`) | -1200 to 1200 ppm | 671.1 (E) | 689.8 (E) | 714.9 (E) |
| Sequencer count of the short case against the comparator's own edges (transistors) (`short_count`) | -1 to 1 counts | -0.2575 (E) | 0.2275 (E) | 0.2075 (E) |
| Test-mode M for a 1 MHz tone at N = 16 (transistors) (`testmode_m`) | 799 to 801 counts | 800 (E) | 800 (E) | 800 (E) |
| Frequency error of one measurement, reference case, N = 64 (transistors) (`ref_f_error`) | -1500 to 1500 ppm | -36.07 (E) |  |  |
| Mean analog supply current over a measurement (transistors) (`supply_current`) | 180 uA max | 151.5 (E) |  |  |
| Residual at the 0 mV tap after auto-zero, fixed-seed mismatch (extracted) (`residual_after_az`) | -3 to 3 mV | -0.3963 to -0.1859 (E, 20 values) |  |  |
| Residual at the 0 mV tap after auto-zero, nominal devices at every corner (extracted) (`residual_after_az_corners`) | -3 to 3 mV | -0.3883 (E) | 0.1922 (E) | -0.592 (E) |
| Comparator offset before auto-zero, fixed-seed mismatch (reported) (`offset_before_az`) | none, reported, stretch | 4.488 to 27.7 (E, 20 values) |  |  |
| Integrator OTA loop phase margin, worst over C_int codes and modes (`ota_phase_margin`) | 45 deg min | 55.5 (E) | 53.41 (E) | 51.92 (E) |
| Helper precharge loop phase margin, worst over C_int codes (`helper_phase_margin`) | 45 deg min | 72.99 (E) | 91.38 (E) | 58.68 (E) |
| Comparator preamp loop phase margin during auto-zero (`az_phase_margin`) | 45 deg min | 76.68 (E) | 62.06 (E) | 81.84 (E) |
| Bias tree start-up to 95% of every branch current (`bias_startup`) | 10 us max | 0.02452 (S) | 0.0249 (S) | 0.02548 (S) |
| Frequency error, reference case, N = 64, best C_int code (model) (`ref_f_error_model`) | 1500 ppm max | 192.4 (M) | 192.4 (M) | 192.4 (M) |
| Frequency error, reference case, stretch (model) (`ref_f_error_model_stretch`) | 1000 ppm max, stretch | 192.4 (M) | 192.4 (M) | 192.4 (M) |
| Q error, reference case (model) (`ref_q_error_model`) | 8 % max | 2.55 (M) | 2.55 (M) | 2.55 (M) |
| Q error over Q 200 to 600, stretch (model) (`high_q_error_model_stretch`) | 4 % max, stretch | 6.18 (M) | 6.18 (M) | 6.63 (M) |
| Frequency error at 1 MHz over R_m 50 to 500 kOhm, each at its best C_int code (model) (`rm_f_error_model`) | 2000 ppm max | 1248 (M) | 625.4 (M) | 625.4 (M) |
| Model against transistors on the short-case period error (`short_model_agreement`) | 400 ppm max | 236.7 (M) | 190.3 (M) | 316 (M) |
| Self-checking sequencer bench around the model (`sequencer_bench`) | 0 failures max | 0 (RTL) |  |  |
| Outputs unknown after reset in Icarus (`sequencer_reset`) | 0 outputs max | 0 (RTL) |  |  |
| Routed sequencer on sky130_fd_sc_hd, router violations (`sequencer_routing`) | 0 violations max | 0 (routed) |  |  |
| Worst setup slack at 50 MHz, slow and fast corners, 5% derate (`sequencer_setup_slack`) | 0 ns min |  | 6.141 (routed) |  |
| Worst hold slack, slow and fast corners, 5% derate (`sequencer_hold_slack`) | 0 ns min |  |  | 0.196 (routed) |
| Release level with +-3 mV forced OTA offset, precharge and release (extracted OTA, helper and bank) (`release_level_offset`) | 100 mV max | 128.7 (E) | 131 (E) | 135 (E) |
| d_cosim warnings of a co-simulation out of step with the analog time steps, short case (transistors) (`short_cosim_warnings`) | 0 warnings max | 0 (E) | 0 (E) | 0 (E) |
| d_cosim warnings, test mode (transistors) (`testmode_cosim_warnings`) | 0 warnings max | 0 (E) | 0 (E) | 0 (E) |
| d_cosim warnings, reference case (transistors) (`ref_cosim_warnings`) | 0 warnings max | 0 (E) |  |  |
| M over 16 periods of a 1.0009 MHz comparator stand-in through d_cosim (`cosim_smoke_count`) | 799 to 801 counts | 800 (RTL) |  |  |
| VOUT drift with the resonator at rest after release, worst over C_int codes (extracted OTA, helper and bank) (`integrator_drift`) | -10 to 10 uV/us | 1.051 (E) | 0.8477 (E) | 1.041 (E) |
| T200 over T50, both above VMID through the mux, fixed-seed mismatch; the Q formula takes ln 4 (schematic) (`tap_ratio`) | 3.98 to 4.02 ratio | 3.988 to 4.009 (S, 20 values) |  |  |
| OTA gain at 1 MHz with the code-7 load; 46 dB is the plan's 200 MHz gain-bandwidth (extracted OTA) (`ota_gain_bandwidth`) | 46.02 dB min, stretch | 46.3 (E) | 45.88 (E) | 46.33 (E) |
| OTA input offset, 3 sigma about the mean over 20 fixed-seed samples; 3 mV is the plan's budget (extracted OTA) (`ota_offset_spread`) | 3 mV max, stretch | 3.552 (E, 3sigma of 20 samples) |  |  |
| Swing left at the ring-down's peak, reference amplitude at code 1, with the OTA and helper mismatch (extracted OTA, helper and bank) (`release_headroom_code1`) | 0 mV min, stretch |  | 5.862 to 138.4 (E, 20 values) |  |
| Noise at the comparator input at CINT = 1, integrator from 10 kHz and the comparator's preamp, rms; 1 mV is the plan's budget (.noise estimate) (`noise_at_comparator`) | 1 mV max, stretch | 1.582 (M) | 1.64 (M) | 1.83 (M) |
| ERR high at the end of a measurement with RES_P and RES_N open (transistors) (`absent_resonator_err`) | 1 flag min | 1 (E) |  |  |

One row that gates is missed: `release_level_offset` (100 mV) stands in the pending list with four recorded attempts as out of reach with this architecture; the release budget in the C_int rule above carries the 140 mV instead. Of the stretch rows, which gate nothing, the Q error over Q 200 to 600 (6.6% against 4%), the noise at the comparator (1.8 mV against 1 mV), the OTA gain at 1 MHz at ss_cold and the OTA offset spread are missed.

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
- Release. VOUT starts at the release level that the `drift` bench measures at each code and drifts at its rate. The comparator threshold is the prime's ring-down at the end of its settle, where auto-zero stores it, plus the tap, the residual after auto-zero for the Q counts (`offset`) and the droop of C_AZ since auto-zero.
- Comparator. Each crossing of the threshold is delayed by the comparator's delay at that slope, read from a run of the drawn comparator with 1 MHz sinusoids of 5 to 640 mV after the same auto-zero (`benches/model_comparator.sp`). Noise is turned into time by the slope at each crossing, from seeded draws.
- Sequencer. The edges are counted by `daerc/reduction.py`, which applies the sequencer's edge rules and clock quantisation to M, MF, N1 and N2, and the errors are taken against the resonator's own series resonance and Q.

The noise is an estimate from `.noise`, because ngspice's devices are silent in a transient run. It adds the integrator's output noise from 10 kHz at each code (`model_integrator`) and the comparator's preamp noise with its auto-zero loop closed (`benches/model_noise.sp`), which overstates the bandwidth of the open preamp that compares. At CINT = 1 the estimate is 1.58, 1.64 and 1.83 mV rms at tt, ss_cold and ff_hot (model bench, in the run at commit 0ffab1c): the comparator's 0.75, 1.16 and 0.70 mV with the integrator's 1.39, 1.16 and 1.69 mV. It misses the plan's 1 mV budget, a stretch row. The model's seeded cases carry it as jitter at each crossing, so the f and Q errors above include it.

The model leaves out the comparator's charge into VMID and the integrator's large-signal behaviour. On the short case it gives 434, 500 and 399 ppm at tt, ss_cold and ff_hot, against 671, 690 and 715 ppm from the transistors with the extracted core, so the two are 237, 190 and 316 ppm apart, inside the 400 ppm of `short_model_agreement` (run at commit 0ffab1c). The model is lower at every corner; the comparator's charge into VMID, which it leaves out, is the likely cause, and it has not been traced.
