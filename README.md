# DAERC

DAERC is a ring-down readout IP for a piezoelectric MEMS gas sensor, on SKY130 at 1.8 V. It excites the resonator close to its mode through a 0 to 100 mV drive, releases it, integrates the ring-down current on a switched C_int bank and counts the comparator's edges with the 50 MHz clock. The sequencer reports M and MF (clock counts over N rising and N falling periods) and N1 and N2 (periods above a 50 mV and a 200 mV threshold), from which

    f = f_clk * 2N / (M + MF)        Q = pi * (N1 - N2) / ln 4

The analog core sleeps between readings. START wakes it, the sequencer waits 20 us for it to settle, holds the VMID reference so that the supply can move during the counts, and puts the core back to sleep when the last count ends. The datasheet, `doc/datasheet.md`, describes the pins, the sequence, the pin rules, the supply, sleep and energy figures, every result at every corner, and the design of each block.

## Block diagram

```
 EXC --[TG phi1]--+-- RES_P --- resonator (Rm Lm Cm || Cp) --- RES_N = VG --+--------------+
 VSSA -[nfet !phi1]                                                        |              |
 TEST --[TG TMODE]-- C_test 0.1 pF ----------------------------------------+  C_int bank  |
 C_rep 3.2 pF --(nfet TMODE to VSSA)---------------------------------------+  CINT[2:0]   |
 VMID --[TG phi1d clamp]---------------------------------------------------+              |
                                                    VMID -- (+) OTA (-) ---+-- VOUT ------+
                                      helper (phi1d): VOUT against VMID, current into the OTA Miller node
 VOUT -- C_AZ -- A -- preamp -- mux [T0 T50 T200] -- string taps, T0 = VMID
                 +-[T-switch phiAZ]- preamp out -- C2 -- CS stage [phiAZ2 self-bias] -- inverter -- COMP
 divider 0.44 VDDA --[held chain DBUF OUTER GUARD, HOLD]-- C_H -- buffer -- VMID (47 pF to VSSA)
 IBIAS --> PMOS mirror tree --> every block; AON powers the tree, the string, the divider and the buffer
 CLK, EN, pins --> sequencer (SystemVerilog) --> AON HOLD phi1 phi1d phi2 phiAZ phiAZ2 TAP DRV READY ; M MF N1 N2 SDO
```

| Block | File | Layout |
|---|---|---|
| Bias tree | `cells/daerc_bias.spice` | not drawn |
| Threshold string, held VMID and buffer, tap mux | `cells/daerc_thresholds.spice` | not drawn |
| Two-stage Miller OTA | `cells/daerc_ota.spice` | `layout/daerc_ota.tcl` |
| Precharge helper | `cells/daerc_helper.spice` | `layout/daerc_helper.tcl` |
| C_int bank, 7 x 0.15 pF | `cells/daerc_cint.spice` | `layout/daerc_cint.tcl` |
| Excitation, hold, clamp, TEST path, C_rep | `cells/daerc_frontend.spice` | not drawn |
| Auto-zeroed comparator | `cells/daerc_comparator.spice` | `layout/daerc_comparator.tcl` |
| Sequencer | `rtl/daerc_sequencer.sv` | routed by `flow/run.sh` |

## Results

The figures below come from `.ci/run` on a clean clone of commit b03f1f5 with an empty HOME and nothing else on the 8-core machine: it took 81 min 30 s and 492 min of CPU (user 29,259 s, sys 252 s), both over the targets of 20 minutes and 120 CPU minutes in the pending list, and it failed (exit 2) on one row. The absent-resonator deck at ff_hot printed two "time reversal" errors from the Icarus shim at 58.05 us, at its former 2 ns step, so `absent_resonator_err` gave no value there; the deck now runs at 1 ns (whole-circuit failure notes) and that row's figures below come from `signoff sim` runs of it at the three corners, not from a CI run. E marks transistors in ngspice with the OTA, helper, C_int bank and comparator as their extracted layouts and the bias tree, thresholds and front end as schematics; M the model with its parameters from those block runs; RTL and routed the sequencer in Icarus and through the stock OpenROAD flow. Apart from that row, `signoff/daerc.toml` passed every row but `release_level_offset` (128 to 135 mV against 100 mV, on the pending list), and 4 of 4 planted faults were caught; the four drawn cells' configurations ended SIGNOFF PASS. The datasheet has every row.

The whole circuit's clock is made in the digital domain, so the analog step no longer follows a 50 MHz source. Side by side on one machine the short deck's ngspice run took 765 s with the former PULSE clock and default step, and 360 s with the digital clock at its 1 ns step (2.1 times faster). Each deck's step comes from `make convergence`, recorded in `doc/failures/whole_circuit.md`.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Frequency error of one measurement, reference case, N = 64 (`ref_f_error`) | -1500 to 1500 ppm | -36.07 (E) |  |  |
| Frequency error of one measurement, reference case, N = 64, at every corner (`ref_f_error_corners`) | -1500 to 1500 ppm | -36.07 (E) | -192.4 (E) | -36.07 (E) |
| Mean analog supply current over a measurement (`supply_current`) | 180 uA max | 123.1 (E) |  |  |
| Mean VDDA current over the frequency count of the reference case, integrator released and comparator counting (`integrating_current`) | 120 uA max | 118.6 (E) |  |  |
| Comparator period error against series resonance over 16 cycles, short case, extracted core (`short_period_error`) | -1200 to 1200 ppm | 714.9 (E) | 746.1 (E) | 739.9 (E) |
| Sequencer count of the short case against the comparator's own edges (`short_count`) | -1 to 1 counts | -0.2925 (E) | -0.3175 (E) | 0.1875 (E) |
| Model against transistors on the short-case period error (`short_model_agreement`) | 400 ppm max | 298.6 (M) | 275.3 (M) | 380 (M) |
| Test-mode M for a 1 MHz tone at N = 16 (`testmode_m`) | 799 to 801 counts | 800 (E) | 800 (E) | 799 to 800 (E, 2 values) |
| Residual at the 0 mV tap after auto-zero, fixed-seed mismatch (`residual_after_az`) | -3 to 3 mV | -0.2159 to -0.1094 (E, 20 values) |  |  |
| Integrator OTA loop phase margin, worst over C_int codes and modes (`ota_phase_margin`) | 45 deg min | 50.68 (E) | 49.29 (E) | 47.13 (E) |
| Helper precharge loop phase margin, worst over C_int codes (`helper_phase_margin`) | 45 deg min | 74.09 (E) | 91.34 (E) | 61.2 (E) |
| Comparator preamp loop phase margin during auto-zero (`az_phase_margin`) | 45 deg min | 80.03 (E) | 72.7 (E) | 83.14 (E) |
| Bias tree start-up to 95% of every branch current (`bias_startup`) | 10 us max | 0.03062 (E) | 0.02984 (E) | 0.02249 (E) |
| Change of VOUT - VTH at T0 per mV of a 10 mV VDDA step after auto-zero, code 1, drift before the step removed (`supply_step_rejection`) | 1 mV/mV max | 0.2306 (E) | 0.2214 (E) | 0.2918 (E) |
| Amplitude of VOUT - VTH at T0 per mV of 1 MHz VDDA ripple after auto-zero, code 1, resonator at rest (`supply_ripple_rejection`) | 3 mV/mV max | 0.1395 (E) | 0.1307 (E) | 0.1462 (E) |
| Droop of the held VMID over 120 ms, the longest auto-zero to last count at DIV 500 and EXC_LEN = SETTLE_LEN = 7, times C_p/C_int at code 1, worst of a +15 mV, a -15 mV and no VDDA move after HOLD; the budget is at ff_hot (`vmid_hold_droop`) | 1 mV max | 0.0064 (E) | 0.0064 (E) | 0.01493 (E) |
| Held VMID droop over 120 ms times C_p/C_int at code 1, worst of the three supply moves, fixed-seed mismatch (`vmid_hold_droop_mismatch`) | 1 mV max |  |  | 0.0064 to 0.0896 (E, 20 values) |
| Largest |GUARD - HN| across the held node's switch junction from auto-zero to the last count, worst of the three supply moves, fixed-seed mismatch (`vmid_guard_error`) | 0.1 mV max |  |  | 0.00756 to 0.07271 (E, 20 values) |
| VDDA current with EN high and AON low, whole core, bench IBIAS sink connected (`standby_current`) | 1 uA max | 0.00252 (E) |  |  |
| VDDA current with AON low at every corner, printed against the typical corner's limit (`standby_current_corners`) | 1 uA max, stretch | 0.00252 (E) | 0.000394 (E) | 0.326 (E) |
| COMP edges from 1 us after AON falls to the end of a 50 ms sleep, whole core (`comp_edges_asleep`) | 0 edges max | 0 (E) | 0 (E) | 0 (E) |
| Move of the comparator's trip point over 1 ms of hold 100 mV below the stored level after auto-zero, mean of a rising and a falling ramp (`offset_droop`) | -1 to 1 mV |  |  | 0.2165 (E) |
| The same at ff, 85 C and 1.62 V (`offset_droop_lowv`) | -1 to 1 mV |  |  | 0.2019 (E) |
| AON to VMID and VOUT within 0.1 mV and every bias branch within 1% of final, whole core as load (`wake_time`) | 20 us max | 9.916 (E) | 12.36 (E) | 9.634 (E) |
| ERR high at the end of a measurement with RES_P and RES_N open (`absent_resonator_err`) | 1 flag min | 1 (E) | 1 (E) | 1 (E) |
| OTA gain at 1 MHz with VOUT at either edge of the swing that the C_int rule allows, code-7 load (`ota_gain_at_swing`) | 40 dB min |  | 41.15 (E) |  |
| Frequency error, reference case, N = 64, best C_int code (`ref_f_error_model`) | 1500 ppm max | 192.4 (M) | 348.8 (M) | 348.8 (M) |
| Q error, reference case (`ref_q_error_model`) | 8 % max | 2.55 (M) | 2.55 (M) | 4.82 (M) |
| Q error, reference case, ff at 85 C and 1.62 V, block runs at that crossing (`ref_q_error_model_lowv`) | 8 % max |  |  | 4.82 (M) |
| Frequency error at 1 MHz over R_m 50 to 500 kOhm, each at its best C_int code (`rm_f_error_model`) | 2000 ppm max | 312.4 (M) | 312.4 (M) | 312.4 (M) |
| Q error of a measurement started straight after the DONE of another, 1 MHz, Q 100, R_m 75 kOhm at its datasheet pins, worst of 10 seeds (`q_error_after_done_model`) | 8 % max | 4.82 (M) | 2.55 (M) | 4.82 (M) |
| Self-checking sequencer bench around the model (`sequencer_bench`) | 0 failures max | 0 (RTL) |  |  |
| Outputs unknown after reset in Icarus (`sequencer_reset`) | 0 outputs max | 0 (RTL) |  |  |
| Routed sequencer on sky130_fd_sc_hd, router violations (`sequencer_routing`) | 0 violations max | 0 (routed) |  |  |
| Worst setup slack at 50 MHz, slow and fast corners, 5% derate (`sequencer_setup_slack`) | 0 ns min | 6.431 (routed) |  |  |
| Worst hold slack, slow and fast corners, 5% derate (`sequencer_hold_slack`) | 0 ns min | 0.211 (routed) |  |  |

## Setting up and testing

    make measure F=1.2e6 Q=150 RM=200e3 CORNER=ss_cold
    make ci
    make convergence
    make ref-q

`make measure` picks the pins for a resonator by the datasheet's rules, runs the model at that corner and prints the counts and the f and Q it expects; `SIM=transistors` runs the whole circuit instead. `make convergence` runs each whole-circuit deck at its maximum step and at half of it, and once with the board's PULSE clock, and reports whether the row figures moved (about an hour of CPU, outside CI). `make ref-q` runs the reference case with Q on the whole circuit at ff, 85 C and 1.62 V, where the comparator's stored levels leak most (about an hour of one core, outside CI, listed in the pending list). `make ci` is the test command, and `.ci/run` installs what the project uses and calls it. It builds the sequencer's d_cosim image and the GDS of the drawn cells, runs pytest, and then runs `signoff run` whole on every configuration in `signoff/` side by side, printing each log and one verdict line a configuration.

The tools are ngspice 45 with d_cosim, Icarus Verilog 13, Magic, KLayout and netgen with the SKY130 PDK under `$PDK_ROOT`, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy, matplotlib and pytest, GNU make, and `signoff`, the sign-off command, which the project needs and does not contain. Only a configuration whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list `signoff/pending`, which CI prints first with its reasons.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/daerc.toml` | models | every row of the specification and the project's rows: the whole circuit through d_cosim, the block benches, the model, the sequencer's benches and its routed flow |
| `signoff/daerc_ota.toml` | analog | DRC, LVS and `ota_loop` on the drawn OTA |
| `signoff/daerc_helper.toml` | analog | DRC, LVS and `helper_loop` on the drawn helper |
| `signoff/daerc_cint.toml` | analog | DRC, LVS and `cint_bank` |
| `signoff/daerc_comparator.toml` | analog | DRC, LVS, `offset` over 20 fixed-seed samples, `comparator_ringdown` (stretch) |

While designing, `signoff sim signoff/daerc.toml BENCH --corner tt` runs one bench. After a whole run, `python3 doc/tables.py build/signoff/daerc` prints the datasheet's results table and `python3 doc/plots.py build/signoff/daerc` redraws its curves.

| Path | Contents |
|---|---|
| `cells/`, `layout/`, `rtl/`, `flow/` | block schematics, layout scripts, the sequencer and its flow |
| `benches/` | ngspice decks, the whole circuit's shared fixture `whole.inc`, and the sequencer's bench scripts |
| `daerc/` | the model, its block runs, the count reduction, `make measure` |
| `tests/` | sequencer benches, pytest, generated replay cases, planted faults |
| `signoff/` | configurations, copies of the locked limits, the pending list |
| `doc/` | datasheet, design review, crossings, layout pictures, failure notes |
