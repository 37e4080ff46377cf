# DAERC

DAERC is a ring-down readout IP for a piezoelectric MEMS gas sensor, on SKY130 at 1.8 V. It excites the resonator close to its mode through a 0 to 100 mV drive, releases it, integrates the ring-down current on a switched C_int bank and counts the comparator edges with the 50 MHz clock. The sequencer reports M and MF (clock counts over N rising and N falling periods) and N1 and N2 (periods above two thresholds), from which

    f = f_clk * 2N / (M + MF)        Q = pi * (N1 - N2) / ln(V2 / V1)

All analog blocks run from VDDA and are biased from one 10 uA bench current. The core (OTA, helper, C_int bank and comparator) is drawn in Magic, and every whole-circuit run simulates its extracted layout. The bias tree, thresholds and front end are transistor schematics with junction areas and estimated wire loads.

## Block diagram

```
 EXC --[TG phi1]--+-- RES_P --- resonator (Rm Lm Cm || Cp) --- RES_N = VG --+--------------+
 VSSA -[nfet !phi1]                                                        |              |
 TEST --[TG TMODE]-- C_test 0.1 pF ----------------------------------------+  C_int bank  |
 C_rep 3.2 pF --(nfet TMODE to VSSA)---------------------------------------+  CINT[2:0]   |
 VMID --[TG phi1d clamp]---------------------------------------------------+              |
                                                    VMID -- (+) OTA (-) ---+-- VOUT ------+
                                      helper (phi1d): VOUT against VMID, current into the OTA Miller node
 VOUT -- C_AZ -- A -- preamp -- mux [T0 T50 T200] -- res_high_po divider (T0 = VMID)
                 +-[T-switch phiAZ]- preamp out -- C2 -- CS stage [phiAZ2 self-bias] -- inverter -- COMP
 IBIAS --> PMOS mirror tree with start-up --> every block
 CLK, pins --> sequencer (SystemVerilog) --> phi1 phi1d phi2 phiAZ phiAZ2 TAP DRV READY ; M MF N1 N2 SDO
```

| Block | File | Layout | Current at tt |
|---|---|---|---|
| Bias tree, start-up, EN | `cells/daerc_bias.spice` | not drawn | 15 uA (plan) |
| Threshold divider, VMID decoupling, tap mux | `cells/daerc_thresholds.spice` | not drawn | 20 uA |
| Two-stage Miller OTA, nfet_01v8_lvt pair | `cells/daerc_ota.spice` | `layout/daerc_ota.tcl` | 80 uA |
| Precharge helper, pfet_01v8_lvt pair | `cells/daerc_helper.spice` | `layout/daerc_helper.tcl` | 21 uA in phi1d, 8 nA in phi2 |
| C_int bank, 7 x 0.15 pF in groups 1, 2, 4 | `cells/daerc_cint.spice` | `layout/daerc_cint.tcl` | 0 |
| Excitation, hold, clamp, TEST path, C_rep | `cells/daerc_frontend.spice` | not drawn | 0 |
| Auto-zeroed comparator | `cells/daerc_comparator.spice` | `layout/daerc_comparator.tcl` | 34 uA |
| Sequencer | `rtl/daerc_sequencer.sv` | | logic supply |

The currents come from the block benches at tt (`ota_block`, `release_offset`, which counts the helper's IB branch, and the offset bench), the divider's from its 90 kOhm string. The bias figure is the plan's budget.

The virtual ground VG must not leak, because the integrator turns any current into a drift of VOUT between auto-zero and each count. Every junction on VG therefore faces VMID, the replica of the virtual ground, rather than a rail. The clamp and the C_rep switches sit in isolated p-wells on VMID (or on rep_mid, which is VMID outside test mode), and the clamp pfet's n-well is on VMID. VOUT then drifts about 1 uV/us at every corner with the resonator at rest (`drift`).

The drawn cells are matched as follows. The OTA's input pair is one ten-finger device in the order AABBBBAA with dummies, its mirror the same, and its tail, bias and output sinks share one common-centroid row. The C_int bank is a 5 x 5 array of units with the groups 4 2 4 / D 1 D / 4 2 4 in the middle and a ring of dummies, VG on metal 5 leaving away from VOUT. The comparator's pair and mirror are interdigitated with dummies, and C_AZ and C2 have their top plates on A and G2. The helper's pair is split ABBA. `make layout-png` draws the pictures in `doc/layout/`.

`cells/daerc_integrator.spice` and `cells/daerc_core.spice` connect the blocks; the decks include them. The whole-circuit decks share `benches/whole.inc`, which runs the sequencer inside ngspice through d_cosim (Icarus), with one input and one output vector, CLK through 50 Ohm and every sequencer output through 200 Ohm into its gate load.

## Operation

One measurement (START with TMODE low) primes the resonator with an excitation and a release, lets it settle, and auto-zeroes the comparator at the end of that settle while the integrator is still released. C_AZ then holds the level on which every later ring-down is centred. The frequency step excites and releases again and counts M and MF over N = 16 or 64 periods (NSEL). With QEN high, two more ring-downs count N1 at the 50 mV tap and N2 at the 200 mV tap. DONE rises and the counts are held on the pins and on SDO.

In the frequency count only opposite-polarity edges are accepted, each blanks the next for DIV/4 clocks, and every half period must lie within DIV/2 +- DIV/4 clocks. No edge within 4 drive periods of the window start, or a count that does not end within 2(N + 4) periods, raises ERR. The Q counts end when no edge has come for 2 drive periods; N2 = 0 is legal and N2 < 2 leaves QV low.

Test mode (TMODE high) uses C_rep in place of C_p and takes the tone on TEST. After auto-zero the sequencer raises READY and waits; the tester applies the 1 MHz tone and pulses START again to say that it is on. M and MF are then counted over 16 periods, and N1 and N2 over 32 periods each. The pass windows are M = 800 +- 1, N1 = 32 +- 1 with N2 = 0 for a 180 mV tone, and N1 = N2 = 32 +- 1 for a 450 mV tone.

## Results

Three runs made the transistor figures below, all in ngspice.

- Extracted: `.ci/run` on a clean clone of commit 13a56da with an empty HOME (36 min 11 s on 8 cores). The OTA, helper, C_int bank and comparator are their Magic extractions; the bias tree, thresholds and front end are schematics. `signoff/daerc.toml` ended SIGNOFF OPEN, with every failure on the pending list and all four planted faults caught; the four drawn-cell configurations ended SIGNOFF PASS; `make seq-flow` printed the flow figures below. Before it, `signoff run signoff/daerc.toml` at commit 0ffab1c (about 34 min) gave the same `spec/values.csv` and model output line for line; the datasheet names that run. The whole-circuit figures also equal those of the CI run of commit 83dbe0a to the digits shown, although the sequencer's count start moved by one clock since (commit fcf668b).
- Schematic: `signoff sim signoff/daerc.toml ref short testmode offset ota_loop helper_loop az_loop startup --schematic -j 8` at commit 83dbe0a (21 min 27 s), with every cell from its schematic. The sequencer then started its count one clock sooner (see `doc/failures/sequencer.md`); the analog cells are the same.
- Model: the model bench (`benches/model.py`) in the CI run of 13a56da (and the same in the run at 0ffab1c), with its parameters from block runs on the extracted netlist at each corner.

| Row of the specification | Limit | Schematic tt | ss_cold | ff_hot | Extracted tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Reference f error, N = 64 (`ref_f_error`) | +-1500 ppm, tt | -192 ppm | | | -36 ppm | | |
| Mean VDDA current over a measurement (`supply_current`) | 180 uA, tt | 151.6 uA | | | 151.5 uA | | |
| Short-case period error (`short_period_error`) | +-1200 ppm | 296 ppm | 314 ppm | 374 ppm | 671 ppm | 690 ppm | 715 ppm |
| Short-case count against the comparator's edges (`short_count`) | +-1 count | -0.46 | 0.03 | -0.02 | -0.26 | 0.23 | 0.21 |
| Test-mode M, both tones (`testmode_m`) | 800 +- 1 | 800, 800 | 800, 800 | 799, 800 | 800, 800 | 800, 800 | 800, 800 |
| Residual after auto-zero, nominal (`residual_after_az_corners`) | +-3 mV | -0.01 mV | -0.01 mV | -0.19 mV | -0.39 mV | 0.19 mV | -0.59 mV |
| Residual after auto-zero, 20 fixed-seed samples (`residual_after_az`) | +-3 mV | -0.20 to 0.01 mV | | | -0.40 to -0.19 mV | | |
| Comparator offset before auto-zero, 20 samples (reported) | none | -5.8 to 20.7 mV | | | 4.5 to 27.7 mV | | |
| OTA loop phase margin (`ota_phase_margin`) | 45 deg min | 63.5 deg | 60.5 deg | 60.0 deg | 55.5 deg | 53.4 deg | 51.9 deg |
| Helper loop phase margin (`helper_phase_margin`) | 45 deg min | 80.8 deg | 97.8 deg | 68.6 deg | 73.0 deg | 91.4 deg | 58.7 deg |
| Auto-zero loop phase margin (`az_phase_margin`) | 45 deg min | 79.0 deg | 64.2 deg | 84.3 deg | 76.7 deg | 62.1 deg | 81.8 deg |
| Bias start-up (`bias_startup`) | 10 us max | 0.025 us | 0.025 us | 0.025 us | 0.025 us | 0.025 us | 0.025 us |
| Sequencer bench (`sequencer_bench`) | 0 failures | | | | 0 of 25 directed and 21 replayed cases (RTL, `make test` in the CI run of 13a56da) | | |
| Sequencer reset (`sequencer_reset`) | 0 unknown outputs | | | | 0 (RTL, `make test` in the CI run of 13a56da) | | |
| Router violations of the routed sequencer (`sequencer_routing`) | 0 | | | | 0 (`make seq-flow`) | | |
| Worst setup slack at 50 MHz, 5% derate (`sequencer_setup_slack`) | 0 ns min | | | | | 6.141 ns (`make seq-flow`) | |
| Worst hold slack, 5% derate (`sequencer_hold_slack`) | 0 ns min | | | | | | 0.196 ns |

The extracted phase margins of the OTA and the helper come from the drawn OTA, helper and bank together, in both the whole-circuit configuration and the drawn cells' own configurations. The bias start-up does not change with the layout because the bias tree is not drawn. Signoff cannot run the five sequencer rows (see the pending list), so `make test` runs the same benches in CI, and `make seq-flow` gives the flow's three figures (the figures above are from `make seq-flow` in the CI run of 13a56da, the same as at commit 0ffab1c; it prints the worst setup slack of the slow corner and the worst hold slack of the fast one).

Model rows (model bench, CI run of 13a56da):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Reference f error, N = 64, best code (`ref_f_error_model`) | 1500 ppm (stretch 1000 ppm) | 192 ppm | 192 ppm | 192 ppm |
| Reference Q error (`ref_q_error_model`) | 8% | 2.55% | 2.55% | 2.55% |
| f error over R_m 50 to 500 kOhm (`rm_f_error_model`) | 2000 ppm | 1248 ppm | 625 ppm | 625 ppm |
| Model against transistors, short case (`short_model_agreement`) | 400 ppm | 237 ppm (model 434, extracted 671) | 190 ppm (500, 690) | 316 ppm (399, 715) |
| Q error over Q 200 to 600 (`high_q_error_model_stretch`, stretch) | 4% | 6.18% (missed) | 6.18% (missed) | 6.63% (missed) |
| Noise at the comparator, CINT = 1, .noise estimate (`noise_at_comparator`, stretch) | 1 mV | 1.58 mV (missed) | 1.64 mV (missed) | 1.83 mV (missed) |

The reference figures are the same at every corner: each is the worst of ten seeds, and that seed gives the same whole counts at each corner. The high-Q stretch row is missed at Q 500, where the C_int rule picks code 1 (-6.2%); the cases at code 2 stay within -3.3%. The noise row is missed by the integrator's output noise at code 1, which is 1.16 to 1.69 mV alone. `doc/failures/model.md` has both. `doc/datasheet.md` has every row at every corner, with the curves.

Planted faults (`[[fault]]` in `signoff/daerc.toml`, each a patch in `tests/faults/` applied to a copy), all four caught in the CI run of 13a56da:

| Fault | Slip | Caught by |
|---|---|---|
| `tap_off_by_one` | T200 taken one divider unit high, so T200/T50 is 5 | `ref_q_error_model`: 13.3% against 8% (model) |
| `clamp_well_on_vdda` | the clamp pfet's n-well on VDDA instead of VMID | `integrator_drift`: -22.5 uV/us at ff_hot against 10 |
| `miller_cap_size` | the OTA's Miller capacitor drawn 7.64 um square instead of 9.64 in its layout script | `ota_phase_margin`: 37.7 deg at ff_hot against 45 (extracted) |
| `blank_div8` | the sequencer's frequency blank of DIV/8 instead of DIV/4 | the sequencer bench's unlisted miss `chatter_in_blank` |

Drawn cells in the same CI run (their own configurations, extracted):

| Cell | Row | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|
| `daerc_ota` | `ota_phase_margin` | 55.5 deg | 53.4 deg | 51.9 deg | 3235 um2 |
| `daerc_helper` | `helper_phase_margin` | 73.0 deg | 91.4 deg | 58.7 deg | 4236 um2 |
| `daerc_cint` | `cint_span` (C at code 7 over code 1, 7 nominal) | 6.995 | 6.988 | 6.994 | 8884 um2 |
| `daerc_comparator` | `residual_after_az`, 20 samples | -0.40 to -0.19 mV | | | 3773 um2 |
| `daerc_comparator` | `comparator_period_error` (stretch, 500 ppm) | 247 ppm | 258 ppm | 230 ppm | |

Project rows, which the specification does not set (extracted, same CI run unless it says otherwise):

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ERR with the resonator absent (`absent_resonator_err`) | ERR high | high | | |
| Integrator drift, resonator at rest (`integrator_drift`) | +-10 uV/us | 1.05 uV/us | 0.85 uV/us | 1.04 uV/us |
| Divider tap ratio T200/T50, 20 samples (`tap_ratio`) | 3.98 to 4.02 | 3.988 to 4.009 | | |
| Release level with +-3 mV forced OTA offset (`release_level_offset`) | 100 mV | 129 mV | 131 mV | 135 mV (missed, on the pending list) |
| Swing left at the ring-down's peak at code 1, 20 samples (`release_headroom_code1`, stretch) | 0 mV min | | 5.9 to 138.4 mV | |
| OTA gain at 1 MHz (`ota_gain_bandwidth`, stretch) | 46.02 dB | 46.30 dB | 45.88 dB (missed) | 46.33 dB |
| OTA offset, 3 sigma over 20 samples (`ota_offset_spread`, stretch) | 3 mV | 3.55 mV (missed) | | |
| d_cosim warnings in the short, test-mode and reference runs (the reference at tt alone) | 0 | 0 | 0 | 0 |
| Sequencer alone in d_cosim, M (`cosim_smoke_count`) | 799 to 801 | 800 | | |

The headroom row ran at tt in the CI run of 83dbe0a (102.5 to 226.3 mV); it has run at ss_cold since the CI run of 845d498, and the figure above is the same in the CI run of 13a56da.

The same CI run also printed the following figures (extracted).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Reference case: M, MF | 3196, 3198 | | |
| Reference case: ring-down amplitude and level at the frequency release | 174 mV, -5 mV | | |
| Short case: rising-edge and falling-edge period errors | -289, 1631 ppm | 136, 1244 ppm | -665, 2094 ppm |
| Short case: release level | -3 mV | -9 mV | -3 mV |
| Test mode: VOUT amplitude for the 180 mV tone | 114 mV | 115 mV | 116 mV |
| Test mode: N1, N2 for the low tone and the high tone | 32, 0 and 32, 32 | 32, 0 and 32, 32 | 32, 0 and 32, 32 |
| Helper hold level with +-3 mV forced (largest) | 38 mV | 45 mV | 33 mV |
| Helper current in phi1d and in phi2 | 21.4 uA, 8 nA | 20.1 uA, 1 nA | 22.4 uA, 0.66 uA |

The two edges' errors have opposite signs, and their mean cancels the threshold residual. The short case's period error grew from about 300 ppm on the schematic to about 700 ppm extracted; `doc/failures/comparator.md` gives the causes (wire capacitance on the comparator's second and third stages, and charge from its switch nodes into VMID) and what the present layout mends.

The bench `comparator_delay` has no row, so signoff does not run it; the model's comparator delay comes from `benches/model_comparator.sp`.

## Setting up and testing

To read a resonator, and to run the whole test:

    make measure F=1.2e6 Q=150 RM=200e3 CORNER=ss_cold
    make ci

`make measure` picks DIV, N, EXC_LEN, SETTLE_LEN and the C_int code by the datasheet's rules (`doc/datasheet.md`), runs the model's block runs at that corner through `signoff sim` and then the model, and prints the pins, the expected M, MF, N1 and N2, and f and Q with their errors against the resonator's own values. It takes about a minute. `SIM=transistors` runs the same case as a whole-circuit deck instead, which takes tens of minutes for each millisecond of measurement. A resonator outside 0.1 to 2 MHz, Q 50 to 600 or R_m 50 to 500 kOhm, or one that no code can read, gets a message that names the limit and what to change, and no figure.

The tools are ngspice 45 with d_cosim, Icarus Verilog 13, Magic and KLayout with the SKY130 PDK under `$PDK_ROOT`, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` for the sequencer, Python 3 with NumPy, matplotlib (for `doc/plots.py`) and pytest, GNU make, and `signoff`, the sign-off command, which the project needs and does not contain. `make ci` is the test command. It builds the sequencer image for d_cosim and the GDS of the four drawn cells from their scripts (`make layout`), runs the sequencer benches, the reset test and pytest (`make test`), and then runs `signoff run` on every configuration in `signoff/` side by side, each whole, with the sequencer's flow (`make seq-flow`) beside them. Each log is printed, followed by one verdict line a configuration. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which CI prints first. `.ci/run` installs what the project uses and calls `make ci`.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/daerc.toml` | models | every row of the specification on the whole circuit and the block benches, with the drawn cells extracted |
| `signoff/daerc_ota.toml` | analog | DRC, LVS and `ota_loop` on the drawn OTA (with the drawn helper and bank) |
| `signoff/daerc_helper.toml` | analog | DRC, LVS and `helper_loop` on the drawn helper (with the drawn OTA and bank) |
| `signoff/daerc_cint.toml` | analog | DRC, LVS and `cint_bank` (C at code 7 over code 1) |
| `signoff/daerc_comparator.toml` | analog | DRC, LVS, `offset` over 20 fixed-seed samples, and `comparator_ringdown` as a stretch row |

The sequencer is routed by `make seq-flow`. `flow/run.sh` takes `rtl/daerc_sequencer.sv` through the stock OpenROAD-flow-scripts on sky130_fd_sc_hd at 50 MHz, with the slow (ss_n40C_1v60) and fast (ff_100C_1v95) Liberty as the flow's two corners. It then times the routed design once for each corner, with that corner's Liberty alone and parasitics extracted with the kit's largest or smallest RC, and prints the router's violation count and the worst setup and hold slack. The two libraries stand for ss_cold and ff_hot in the table above, because sky130 is slowest cold at low supply and fastest hot. The SDC (`flow/constraint.sdc`) gives every port 4 ns outside the block and a 5% derate early and late, and it has no exceptions. The flow takes about 5 minutes on 2 cores, and everything it writes goes to `build/flow/`. Signoff refuses a bench that reads no netlist of the circuit, so the flow's three rows stand in `signoff/pending` as `tool:` rows, and the make target fails CI on a router violation or a negative slack. `make seq-flow-png` then draws `doc/layout/daerc_sequencer.png`.

The block decks include the schematics of the blocks that are not drawn yet (front end, bias, thresholds) as part of their fixture, so that an analog configuration lists its drawn cells alone. Where a configuration lists such a block as a cell, signoff drops the deck's copy and uses its own.

`benches/seq_bench.sh` runs two sequencer benches. `tests/seq/tb_sequencer.sv` drives COMP from its own comparator stand-in and checks the phase timing, and `tests/seq/tb_cases.sv` replays the COMP edges of the model's ring-downs from `tests/cases/seq/` and compares M, MF, N1, N2, ERR and QV with what `daerc/reduction.py` counts on the same edges. The case files are generated by `make seq-cases` and committed, and pytest fails when they differ from the generator's. A case that misses is allowed only when it is listed with its reason in `tests/seq/listed_misses`; any other miss makes the script exit non-zero.

After a whole run, `python3 doc/plots.py build/signoff/daerc` redraws the datasheet's curves, and `python3 doc/tables.py build/signoff/daerc --log FILE ...` prints its results and C_int tables, with the logs of `benches/seq_bench.sh`, `benches/seq_reset.sh` and `make seq-flow` for the rows that signoff cannot run. While designing, `signoff sim signoff/daerc.toml BENCH --corner tt` runs one bench. `make crossings` writes configurations with the crossings beyond the locked corners under `build/crossings/` (see `doc/crossings.md`). The reference run simulates 610 us; with the extracted core it is the longest job of CI. In the CI run of commit 83dbe0a it started with the first jobs and ran 29 min 26 s on one core, while every other job had ended 18 minutes after the start, so the reference case alone sets CI's length (29 min 52 s; 29 min 47 s for commit 845d498). In the CI run of 13a56da the whole-circuit configuration's spec check took 33 min (1980 s, the model and short benches beside the reference run), its fault check 132 s after that, and CI 36 min 11 s.

## Files

| Path | Contents |
|---|---|
| `cells/` | block schematics, one subcircuit each |
| `layout/` | one Magic script a drawn cell, and the PNG script |
| `benches/` | ngspice decks, their shared fixtures, and the sequencer bench scripts |
| `rtl/` | sequencer |
| `flow/` | the sequencer's OpenROAD flow settings, SDC and timing script |
| `tests/` | sequencer benches in SystemVerilog, pytest of the count reduction, of the d_cosim log check and of the replay cases |
| `tests/cases/seq/` | generated COMP edge lists and expected counts for the replay bench |
| `tests/faults/` | planted faults for the sign-off fault check |
| `daerc/` | the model (`model.py`), its block runs (`blocks.py`), the count reduction, the replay-case generator, `make measure` and the d_cosim log check, in Python |
| `doc/datasheet.md` | the datasheet; `doc/tables.py` prints its results and C_int tables from a signoff run, and `doc/plots.py` draws its curves in `doc/plots/` |
| `signoff/` | sign-off configurations, the copies of the locked limits, and the pending list |
| `doc/design_review.rst` | review findings and what covers them |
| `doc/crossings.md` | block benches at the crossings |
| `doc/layout/` | pictures of the drawn cells and of the routed sequencer |
| `doc/failures/` | design failures met on the way, with cause and fix |
