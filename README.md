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

The figures below come from `.ci/run` on a clean clone of commit 3403ec4 with an empty HOME (28 min 24 s on 8 cores). E marks transistors in ngspice with the OTA, helper, C_int bank and comparator as their extracted layouts and the bias tree, thresholds and front end as schematics; M the model with its parameters from those block runs; RTL and routed the sequencer in Icarus and through the stock OpenROAD flow. `signoff/daerc.toml` ended SIGNOFF OPEN, with its one failing row (`release_level_offset`, 128 to 134 mV against 100 mV) on the pending list, and 4 of 4 planted faults caught; the four drawn cells' configurations ended SIGNOFF PASS. The datasheet has every row.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Reference f error, N = 64 (`ref_f_error`) | +-1500 ppm, tt | -36.07 (E) |  |  |
| Mean VDDA current over a measurement (`supply_current`) | 180 uA, tt | 122.5 (E) |  |  |
| VDDA current while integrating (`integrating_current`) | 120 uA, tt | 118.6 (E) |  |  |
| Short-case period error (`short_period_error`) | +-1200 ppm | 714.9 (E) | 749.3 (E) | 730.5 (E) |
| Short-case count against the comparator's edges (`short_count`) | +-1 count | -0.2925 (E) | 0.18 (E) | 0.195 (E) |
| Model against transistors, short case (`short_model_agreement`) | 400 ppm | 274.4 (M) | 275.4 (M) | 332.4 (M) |
| Test-mode M, both tones (`testmode_m`) | 800 +- 1 | 800 (E) | 800 (E) | 799 to 800 (E, 2 samples) |
| Residual after auto-zero, 20 samples (`residual_after_az`) | +-3 mV | -0.3943 to 0.1989 (E, 20 samples) |  |  |
| OTA loop phase margin (`ota_phase_margin`) | 45 deg min | 55.73 (E) | 54.33 (E) | 51.96 (E) |
| Helper loop phase margin (`helper_phase_margin`) | 45 deg min | 72.65 (E) | 90.87 (E) | 58.59 (E) |
| Auto-zero loop phase margin (`az_phase_margin`) | 45 deg min | 80.02 (E) | 72.47 (E) | 83.19 (E) |
| Bias start-up, real loads, from EN and from a VDDA ramp (`bias_startup`) | 10 us max | 0.03109 (E) | 0.03046 (E) | 0.02229 (E) |
| VOUT - VTH per mV of a VDDA step, code 1 (`supply_step_rejection`) | 1 mV/mV | 0.2348 (E) | 0.224 (E) | 0.2906 (E) |
| VOUT - VTH per mV of 1 MHz ripple, code 1 (`supply_ripple_rejection`) | 3 mV/mV | 0.1042 (E) | 0.1001 (E) | 0.1147 (E) |
| Held VMID droop x C_p/C_int over 120 ms (`vmid_hold_droop`) | 1 mV | 0.0192 (E) | 0.00427 (E) | 0.3264 (E) |
| Standby current, AON low (`standby_current`) | 1 uA, tt | 0.00335 (E) |  |  |
| Standby current at every corner (stretch) (`standby_current_corners`) | 1 uA | 0.00335 (E) | 0.000634 (E) | 0.3925 (E) |
| Wake from AON, whole core (`wake_time`) | 20 us | 9.036 (E) | 11.12 (E) | 8.126 (E) |
| OTA gain at 1 MHz at the swing's edges, 1.62 V (`ota_gain_at_swing`) | 40 dB min |  | 42.69 (E) |  |
| Reference f error, model (`ref_f_error_model`) | 1500 ppm | 192.4 (M) | 192.4 (M) | 192.4 (M) |
| Reference Q error, model (`ref_q_error_model`) | 8% | 2.55 (M) | 2.55 (M) | 2.55 (M) |
| f error over R_m 50 to 500 kOhm, model (`rm_f_error_model`) | 2000 ppm | 625.4 (M) | 1248 (M) | 625.4 (M) |
| Q error, START straight after DONE, model (`q_error_after_done_model`) | 8% | 2.55 (M) | 2.55 (M) | 2.55 (M) |
| Sequencer bench failures (`sequencer_bench`) | 0 | 0 (RTL) |  |  |
| Sequencer unknown outputs after reset (`sequencer_reset`) | 0 | 0 (RTL) |  |  |
| Router violations of the routed sequencer (`sequencer_routing`) | 0 | 0 (routed) |  |  |
| Worst setup slack, 50 MHz, slow Liberty (`sequencer_setup_slack`) | 0 ns min | 6.181 (routed) |  |  |
| Worst hold slack, fast Liberty (`sequencer_hold_slack`) | 0 ns min | 0.221 (routed) |  |  |

## Setting up and testing

    make measure F=1.2e6 Q=150 RM=200e3 CORNER=ss_cold
    make ci

`make measure` picks the pins for a resonator by the datasheet's rules, runs the model at that corner and prints the counts and the f and Q it expects; `SIM=transistors` runs the whole circuit instead. `make ci` is the test command, and `.ci/run` installs what the project uses and calls it. It builds the sequencer's d_cosim image and the GDS of the drawn cells, runs pytest, and then runs `signoff run` whole on every configuration in `signoff/` side by side, printing each log and one verdict line a configuration.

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
