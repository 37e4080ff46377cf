# Crossings

The locked corners are tt, ss_cold (ss, 1.62 V, -20 C, high res and cap) and ff_hot (ff, 1.98 V, 85 C, low res and cap). The specification's ranges also allow the crossings below, so each block's shortest bench was run once at each of them, outside CI.

| Crossing | Process | VDDA | Temperature | Res and cap |
|---|---|---|---|---|
| ff_hot_lowv | ff | 1.62 V | 85 C | low |
| ss_cold_lowrc | ss | 1.62 V | -20 C | low |
| ff_hot_highrc | ff | 1.98 V | 85 C | high |
| ss_hot_lowv | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -20 C | low |

`make crossings` writes, for each project configuration, one under `build/crossings/`, with these corners and no rows, and each bench was run as `signoff sim build/crossings/daerc.toml BENCH --corner NAME`. The configuration takes the cells as `signoff/daerc.toml` lists them, so the OTA, helper, C_int bank and comparator were simulated as their extracted layouts and the rest as schematics.

## Block benches, extracted core

Nominal devices; ss_cold is repeated for comparison. The `ota_loop`, `helper_loop`, `drift` and `release_offset` rows come from the OTA with Rz 32 kOhm and Cc 0.24 pF, with the comparator counting as the OTA loop's load (the cells of the commit that made that change); `startup` and `taps` from the cells of commit 2ef6542.

| Bench and figure | Limit | ss_cold | ff_hot_lowv | ss_cold_lowrc | ff_hot_highrc | ss_hot_lowv | ff_cold |
|---|---|---|---|---|---|---|---|
| `ota_loop` pm_deg | 45 min | 49.3 | 47.5 | 45.6 | 52.3 | 52.8 | 47.4 |
| `ota_loop` gain_1mhz_db | | 44.1 | 44.3 | 46.1 | 42.7 | 42.4 | 46.5 |
| `helper_loop` pm_deg | 45 min | 91.3 | 68.8 | 81.7 | 70.6 | 80.9 | 66.7 |
| `startup` time_us | 10 max | 0.025 | 0.026 | 0.025 | 0.026 | 0.026 | 0.023 |
| `drift` uV/us, worst code | 10 (project) | 0.85 | 0.54 | 0.76 | 0.84 | 0.95 | 0.87 |
| `taps` tap_ratio | 4 +- 0.5% | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 | 4.000 |
| `release_offset` release_max_mv | 100 (pending) | 129 | 139 | 143 | 120 | 133 | 143 |

Every locked loop holds at every crossing. The thinnest margin is the OTA loop at ss_cold_lowrc (45.6 deg, code 7 in test mode), set by low-Vt switches and mirrors that are slow at -20 C. The comparator's benches are in their own section below. The release level misses its 100 mV project row at every crossing, as it does at the locked corners (see the pending list).

## Drawn cells on their own

These come from the helpers' runs while each cell was designed and drawn.

| Figure | ss_cold | ff_hot_lowv | ss_cold_lowrc | ff_hot_highrc | ss_hot_lowv | ff_cold |
|---|---|---|---|---|---|---|
| OTA systematic offset, mV (`ota_offset`, schematic) | 0.05 | 0.18 | 0.05 | 0.30 | -0.11 | 0.46 |
| C_int span_ratio (`cint_bank`, extracted) | 6.988 | 6.994 | 6.988 | 6.996 | 6.994 | 6.994 |

## Comparator

The comparator's benches were run at each crossing on the cells of commit e53f19a, whose self-bias switch has an nfet alone on G2 (see the comparator's failure notes): `az_loop` and `comparator_delay` through `build/crossings/daerc.toml`, `offset` and `comparator_ringdown` through `build/crossings/daerc_comparator.toml`, each with the extracted comparator, nominal devices. The offset bench holds VIN 100 mV below the stored level for 1 ms, where VOUT sits through the excitations and most of each Q ring-down, and reads the trip points to about 0.02 mV.

| Bench and figure | Limit | ss_cold | ff_hot_lowv | ss_cold_lowrc | ff_hot_highrc | ss_hot_lowv | ff_cold |
|---|---|---|---|---|---|---|---|
| `az_loop` pm_deg | 45 min | 72.7 | 78.8 | 72.0 | 84.0 | 72.2 | 86.0 |
| `comparator_delay` delay_drift_ns | 8 (budget) | 5.0 | 0.9 | 3.3 | 0.9 | 3.2 | 0.8 |
| `offset` residual_mv | +-3 | 0.06 | -0.23 | -0.05 | -0.38 | -0.09 | -0.26 |
| `offset` droop_mv | +-1 | 0.00 | 0.20 | -0.01 | 0.17 | 0.17 | 0.00 |
| `comparator_ringdown` period_error_ppm | 500 (stretch) | 267 | 216 | 266 | 227 | 275 | 214 |

The trip point's move over the hold is largest hot, at 0.2 mV, and ff_hot_lowv, where the former cell's switch leaked, is now held in CI by the row `offset_droop_lowv`.

## Supply step at ff_hot and 1.62 V

The supply step is largest at ff_hot, and at 1.62 V it is larger still than at the corner's own 1.98 V. It was run as `signoff sim signoff/daerc.toml supply_step --corner ff_hot --at vdd=1.62`, which is the ff_hot_lowv crossing, with the OTA, helper, C_int bank and comparator extracted. The first column is the tree of commit 33d1204, the second commit 78e0f10 with the thresholds of 33d1204, and the third 78e0f10 with the held chain of the thresholds (the state handed in with this table, not yet committed).

| Figure | Limit | 33d1204 | 78e0f10, former hold | 78e0f10, held chain |
|---|---|---|---|---|
| `supply_step` step_mv_per_mv | 1 | 0.318 | 0.318 | 0.317 |
| `supply_step` ripple_mv_per_mv | 3 | 0.118 | 0.119 | 0.122 |
| `supply_step` vmid_step_mv_per_mv | | 0.0169 | 0.0169 | 0.0168 |

At the locked corners the step reads 0.231, 0.221 and 0.291 at tt, ss_cold and ff_hot with the held chain, so the crossing is 9% above the worst locked corner. The held chain does not change this figure, which comes from the string pushing VMID and from the integrator, not from the hold.

## Reference case with Q at ff_hot_lowv

The reference resonator at its datasheet pins with Q read (DIV 50, CINT 2, EXC_LEN 3, SETTLE_LEN 4, N = 64) was run on the whole circuit at ff_hot_lowv by `make ref-q` (`benches/ref_q.sp`, 2 ns step, OTA, helper, C_int bank and comparator extracted, commit e53f19a). It takes about an hour of one core, so it runs outside CI, and the pending list says so.

| Comparator | N1 | N2 | Q error | f error | d_cosim warnings |
|---|---|---|---|---|---|
| nfet alone on G2 (commit e53f19a) | 62 | 17 | +2.0% | -36 ppm | 0 |
| former cell with a TG on G2 | 71 | 19 | +17.8% | -36 ppm | 0 |

The Q limit is the specification's 8%. In CI the crossing is held by `offset_droop_lowv` and `ref_q_error_model_lowv`, which read 0.20 mV and 4.82% in the CI run of commit b03f1f5.

## Not run at the crossings

The whole-circuit decks ref, short, testmode and absent and the mismatch samples were run at the locked corners only. The ss_cold column repeats the locked corner.
