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

At 1 MHz and Q 100 the rules give the following. Q can be read up to R_m of about 250 kOhm.

RMCODES

For example, `make measure F=1.2e6 Q=150 RM=200e3 CORNER=ss_cold` picks DIV 42, N = 64, EXC_LEN 2, SETTLE_LEN 5 and CINT 1. The drive is then 0.8% below the resonance, 1.2 times the resonator's bandwidth, and the ring-down of about 130 mV does not pass the 200 mV tap twice, so the command says that Q is not read and gives the frequency alone. `make measure ... SIM=transistors` runs the same case on the whole circuit instead of the model (minutes for each ring-down).

## Test mode

With TMODE high the resonator is replaced by a tone on TEST, coupled through 0.1 pF, and C_rep is switched onto the virtual ground in place of C_p. After auto-zero the sequencer raises READY. The tester then applies a 1 MHz tone centred on the TEST pin's DC level and pulses START, and the sequencer counts M and MF over 16 periods and N1 and N2 over 32 periods each, raises DONE and shifts the counts out on SDO. Set DIV = 50 and CINT = 1.

| Tone (peak) | M, MF | N1 | N2 | QV |
|---|---|---|---|---|
| 180 mV | 800 +- 1 | 32 +- 1 | 0 | low |
| 450 mV | 800 +- 1 | 32 +- 1 | 32 +- 1 | high |

A part passes when it is inside both windows. Without a tone the sequencer ends in ERR.

## Supply and energy

SUPPLY

## Performance

RESULTS

## Curves

The curves are drawn by `doc/plots.py` from the model bench's output and the short bench's output of the run named under Performance.

![f error against f](plots/f_error_vs_f.png)

![Q error against Q](plots/q_error_vs_q.png)

![f error against R_m, with the C_int code chosen](plots/f_error_vs_rm.png)

![short-case period error at each corner](plots/short_period_error.png)

The drawn core is shown in `doc/layout/` (OTA, helper, C_int bank, comparator and the routed sequencer).

## Model

The model in `daerc/model.py` follows one measurement through the blocks, with its parameters from block runs at the same corner in the same signoff run (the benches `model` and `short` run them each time, and nothing is cached).

- Resonator and drive. R_m, L_m and C_m in series are driven from rest by the square wave at DRV through R_m plus 1.5 kOhm (the board's 1 kOhm and the switches), exactly between the drive's edges, for the excitation and the hold until PHI1D falls.
- Integrator. After the release the motional branch is closed by Z_VG, the integrator's input impedance in parallel with C_p. Its natural frequency is the root of L s^2 + (R_m + Z_VG) s + 1/C_m = 0 with Z_VG taken at the ring-down's own frequency, so the pulling is about -Im(Z_VG)/(2 omega L) and the extra damping Re(Z_VG)/(2L). The current splits between C_p and the integrator, and the integrator's transimpedance turns it into VOUT. Z_VG and the transimpedance come from an AC run of the drawn OTA, helper and bank at every code from 90 kHz to 2.2 MHz (`benches/model_integrator.sp`).
- Release. VOUT starts at the release level that the `drift` bench measures at each code and drifts at its rate. The comparator threshold is the prime's ring-down at the end of its settle, where auto-zero stores it, plus the tap, the residual after auto-zero for the Q counts (`offset`) and the droop of C_AZ since auto-zero.
- Comparator. Each crossing of the threshold is delayed by the comparator's delay at that slope, read from a run of the drawn comparator with 1 MHz sinusoids of 5 to 640 mV after the same auto-zero (`benches/model_comparator.sp`). Noise is turned into time by the slope at each crossing, from seeded draws.
- Sequencer. The edges are counted by `daerc/reduction.py`, which applies the sequencer's edge rules and clock quantisation to M, MF, N1 and N2, and the errors are taken against the resonator's own series resonance and Q.

The noise is an estimate from `.noise`, because ngspice's devices are silent in a transient run. It adds the integrator's output noise from 10 kHz at each code (`model_integrator`) and the comparator's preamp noise with its auto-zero loop closed (`benches/model_noise.sp`), which overstates the bandwidth of the open preamp that compares. NOISE

The model leaves out the comparator's charge into VMID and the integrator's large-signal behaviour. On the short case it gives AGREEMENT.
