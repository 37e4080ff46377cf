#!/usr/bin/env python3
"""Short case on the whole circuit and in the model, at the same corner."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from daerc import blocks, cosim_log, model  # noqa: E402

RESONATOR = model.Resonator(rm=400e3, lm=1.59, cm=15.9e-15)
PINS = model.Pins(div=50, nsel=0, exc_len=1, settle_len=2, cint=1, qen=0)
DECK_FIGURES = ("period_error_ppm", "rise_period_error_ppm", "fall_period_error_ppm", "count_error",
                "m_count", "mf_count", "release_level_mv")


def deck_text():
    """The short deck, or a copy given on the command line (the convergence run's steps and clock)."""
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else blocks.ROOT / "benches" / "short.sp"
    return path.read_text()


def main():
    work = os.environ["SIGNOFF_DIR"]
    deck = deck_text()

    # the whole circuit takes minutes, so the block runs go beside it
    with ThreadPoolExecutor(max_workers=2) as pool:
        circuit = pool.submit(blocks.simulate_text, deck, "short", work)
        parameters = pool.submit(blocks.run_all, work)
        try:
            text = circuit.result()
            params = parameters.result()
        except model.ModelError as error:
            sys.exit(f"short: {error}")

    figures = {}
    for name in DECK_FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            sys.exit(f"short: the deck printed {len(found)} lines of {name}, see short_run.log")
        figures[name] = float(found[0])

    predicted = model.short_period_error(RESONATOR, PINS, params)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cosim_warnings = {cosim_log.count_warnings(text)}")
    print(f"model_period_error_ppm = {predicted:.1f}")
    print(f"agreement_ppm = {abs(predicted - figures['period_error_ppm']):.1f}")


if __name__ == "__main__":
    main()
