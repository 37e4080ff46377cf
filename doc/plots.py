#!/usr/bin/env python3
"""Datasheet curves from one signoff run: python3 doc/plots.py RUN_FOLDER [OUT_FOLDER]

RUN_FOLDER is what `signoff run` or `signoff sim` leaves (build/signoff/daerc, or the --out of a
sim); the curves come from the model bench's own output at each corner and the short bench's.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from tables import CORNERS, model_cases  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def short_figures(run, corner):
    log = run / "spec" / "short" / corner / "command.log"
    if not log.exists():
        raise SystemExit(f"plots: no short-case output at {corner} ({log})")
    text = log.read_text()
    figures = {}
    for name in ("period_error_ppm", "model_period_error_ppm"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise SystemExit(f"plots: {log} has {len(found)} lines of {name}")
        figures[name] = float(found[0])
    return figures


def spread(cases, label, x_key, y_key):
    """Mean, least and greatest of y over the seeds at each x."""
    groups = defaultdict(list)
    for case in cases:
        if case["label"] == label and case.get(y_key) == case.get(y_key) and case.get(y_key) != "nan":
            groups[case[x_key]].append(case[y_key])
    xs = sorted(groups)
    return (xs, [sum(groups[x]) / len(groups[x]) for x in xs], [min(groups[x]) for x in xs],
            [max(groups[x]) for x in xs])


def sweep_plot(run, out, label, x_key, y_key, x_scale, xlabel, ylabel, limit, name, codes=False):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=90)
    ticks = []
    for corner in CORNERS:
        cases = model_cases(run, corner)
        xs, mean, low, high = spread(cases, label, x_key, y_key)
        xs_scaled = [x * x_scale for x in xs]
        if corner == "tt":
            ticks = xs_scaled
        axes.plot(xs_scaled, mean, "o-", color=COLOURS[corner], label=corner, markersize=3)
        axes.fill_between(xs_scaled, low, high, color=COLOURS[corner], alpha=0.15)
        if codes and corner == "tt":
            for x, y in zip(xs, high):
                code = next(case["code"] for case in cases if case["label"] == label and case[x_key] == x)
                axes.annotate(f"{int(code)}", (x * x_scale, y), textcoords="offset points", xytext=(0, 4),
                              fontsize=7, ha="center")
    for bound in (-limit, limit):
        axes.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    # the sweep's own points at tt as ticks, in plain numbers
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks], fontsize=7)
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / name)
    plt.close(figure)


def short_plot(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=90)
    figures = [short_figures(run, corner) for corner in CORNERS]
    x = range(len(CORNERS))
    axes.bar([i - 0.2 for i in x], [f["period_error_ppm"] for f in figures], 0.4, label="transistors, extracted core")
    axes.bar([i + 0.2 for i in x], [f["model_period_error_ppm"] for f in figures], 0.4, label="model")
    axes.axhline(1200, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(list(x), CORNERS)
    axes.set_ylabel("period error (ppm)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "short_period_error.png")
    plt.close(figure)


def main():
    if len(sys.argv) < 2:
        raise SystemExit(__doc__)
    run = Path(sys.argv[1])
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("doc/plots")
    out.mkdir(parents=True, exist_ok=True)
    sweep_plot(run, out, "f", "f0", "f_error_ppm", 1e-6, "f (MHz), Q 100, R_m 100 kOhm",
               "f error (ppm)", 1500, "f_error_vs_f.png")
    sweep_plot(run, out, "q", "q", "q_error_pct", 1, "Q at 1 MHz, R_m 100 kOhm", "Q error (%)", 8,
               "q_error_vs_q.png")
    sweep_plot(run, out, "rm", "rm", "f_error_ppm", 1e-3, "R_m (kOhm) at 1 MHz, Q 100, C_int code above",
               "f error (ppm)", 2000, "f_error_vs_rm.png", codes=True)
    short_plot(run, out)


if __name__ == "__main__":
    main()
