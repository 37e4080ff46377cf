#!/usr/bin/env python3
"""Model bench: block runs at this corner, then the model over f, Q and R_m."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dataclasses import replace  # noqa: E402

from daerc import blocks, model, reduction  # noqa: E402

SEEDS = range(1, 11)
REFERENCE = model.Resonator(rm=100e3, lm=1.59, cm=15.9e-15)
F_SWEEP = (0.1e6, 0.2e6, 0.3e6, 0.5e6, 0.7e6, 1.0e6, 1.3e6, 1.6e6, 2.0e6)
Q_SWEEP = (50, 70, 100, 150, 200, 300, 400, 500, 600)
RM_SWEEP = (50e3, 75e3, 100e3, 150e3, 200e3, 300e3, 400e3, 500e3)
# the sequencer's wake wait, WAKE_CLOCKS at 50 MHz
WAKE_TIME = 20e-6


def run_case(label, res, params, nsel=None, **start):
    """Every seed of one resonator at the datasheet's pins; prints one line a seed."""
    try:
        pins = model.choose_pins(res)
    except model.ModelError:
        pins = model.choose_pins(res, qen=0)
    if nsel is not None:
        pins = replace(pins, nsel=nsel)
    results = []
    for seed in SEEDS:
        try:
            result = model.measure(res, pins, params, seed=seed, **start)
        except reduction.CountError as error:
            print(f"case {label} f0 {res.f0:.6g} q {res.q:.4g} rm {res.rm:.4g} seed {seed} "
                  f"div {pins.div} n {pins.n} code {pins.code} ERR {error}")
            results.append(None)
            continue
        print(f"case {label} f0 {res.f0:.6g} q {res.q:.4g} rm {res.rm:.4g} seed {seed} "
              f"div {pins.div} n {pins.n} exc {pins.exc_len} settle {pins.settle_len} code {pins.code} "
              f"m {result.m} mf {result.mf} n1 {result.n1} n2 {result.n2} "
              f"f_error_ppm {result.f_error_ppm:.1f} q_error_pct {result.q_error_pct:.2f} "
              f"amplitude_mv {result.amplitude * 1e3:.1f} peak_mv {result.peak * 1e3:.1f}")
        results.append(result)
    return results


def worst(results, key):
    return model.largest_error(None if result is None else getattr(result, key) for result in results)


def main():
    work = os.environ["SIGNOFF_DIR"]
    try:
        params = blocks.run_all(work)
    except model.ModelError as error:
        sys.exit(f"model: {error}")

    figures = {}
    failed = []

    # reference case, N = 64
    reference = run_case("ref", REFERENCE, params, nsel=1)
    figures["f_error_ref"] = worst(reference, "f_error_ppm")
    figures["q_error_ref"] = worst(reference, "q_error_pct")

    # Q from 200 to 600 at 1 MHz and 100 kOhm
    high_q = []
    for q in Q_SWEEP:
        cases = run_case("q", model.Resonator.from_fq(1e6, q, 100e3), params)
        if q >= 200:
            high_q += cases
    figures["q_error_high_q"] = worst(high_q, "q_error_pct")

    # R_m from 50 to 500 kOhm at 1 MHz, Q 100, L scaled
    rm_cases = []
    for rm in RM_SWEEP:
        rm_cases += run_case("rm", model.Resonator.from_fq(1e6, 100, rm), params)
    figures["f_error_rm"] = worst(rm_cases, "f_error_ppm")

    # START straight after DONE at the 75 kOhm pins, with the quiet count and, to compare,
    # with a prime that follows the wake alone
    after_done = model.Resonator.from_fq(1e6, 100, 75e3)
    figures["q_error_after_done"] = worst(run_case("after_done", after_done, params, after_done=True),
                                          "q_error_pct")
    figures["q_error_no_quiet"] = worst(run_case("no_quiet", after_done, params, after_done=True,
                                                 quiet=WAKE_TIME), "q_error_pct")

    # f from 0.1 to 2 MHz, Q 100, 100 kOhm, for the datasheet
    for f in F_SWEEP:
        run_case("f", model.Resonator.from_fq(f, 100, 100e3), params)

    # figures, each the largest absolute error over its cases
    names = {"f_error_ref": "f_error_ref_ppm", "q_error_ref": "q_error_ref_pct",
             "q_error_high_q": "q_error_high_q_pct", "f_error_rm": "f_error_rm_ppm",
             "q_error_after_done": "q_error_after_done_pct", "q_error_no_quiet": "q_error_no_quiet_pct"}
    for key, name in names.items():
        value = figures[key]
        if value is None:
            failed.append(name)
            continue
        print(f"{name} = {abs(value):.2f}")
        print(f"{name.replace('_error_', '_error_signed_')} = {value:.2f}")
    # .noise estimates: ngspice's devices are silent in a transient run
    print(f"comparator_noise_mv = {params.noise_comparator * 1e3:.3f}")
    print(f"integrator_noise_mv_code1 = {params.noise_integrator[1] * 1e3:.3f}")
    print(f"noise_mv_code1 = {math.hypot(params.noise_comparator, params.noise_integrator[1]) * 1e3:.3f}")
    print(f"residual_mv = {params.residual * 1e3:.3f}")
    if failed:
        sys.exit(f"model: a case ended with ERR or no Q, so {', '.join(failed)} has no value")


if __name__ == "__main__":
    main()
