#!/usr/bin/env python3
"""Datasheet tables from one signoff run: python3 doc/tables.py RUN_FOLDER

RUN_FOLDER is what `signoff run signoff/daerc.toml` leaves (build/signoff/daerc). The results
table has every row of the specification and of the project's configuration, with each corner's
figure from spec/values.csv and whether it came from the schematic, the extracted layout, the
model, the sequencer's RTL or its routed netlist. The R_m table is the model bench's R_m sweep at
tt: the pins that the datasheet's rules choose.
"""
import argparse
import csv
import math
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIG = Path("signoff/daerc.toml")
# Where a figure comes from. signoff's values.csv calls every transistor figure of this run
# "schematic" because the bias tree, thresholds and front end are not drawn, so the mark follows
# the bench: E, the drawn OTA, helper, C_int bank and comparator as their extracted layouts with
# the other blocks from their schematics; S, benches of undrawn blocks alone; M, the model (its
# parameters from E block runs); RTL, the sequencer in Icarus or alone in d_cosim; routed, the
# flow's routed sequencer, whose setup is timed with the slow Liberty and hold with the fast.
SCHEMATIC_BENCHES = {"taps"}
MODEL_BENCHES = {"model"}
MODEL_FIGURES = {"short.agreement_ppm"}
RTL_BENCHES = {"cosim_smoke", "seq_bench", "seq_reset"}
ROUTED_BENCHES = {"seq_flow"}


def rows():
    """Every [[spec]] row of the locked limits and of the configuration, in file order."""
    config = tomllib.loads(CONFIG.read_text())
    found = []
    for include in [config["include"]] if isinstance(config.get("include"), str) else config.get("include", []):
        found += tomllib.loads(Path(include).read_text()).get("spec", [])
    return found + config.get("spec", [])


def values(run):
    """(row, corner) -> list of (value, unit, netlist), samples together."""
    table = defaultdict(list)
    with open(run / "spec" / "values.csv", newline="") as handle:
        for line in csv.DictReader(handle):
            corner = line["where"].split()[0].rstrip(",")
            table[line["row"], corner].append((float(line["value"]), line["unit"], line["netlist"]))
    return table


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.4g}" if abs(value) >= 0.01 else f"{value:.3g}"


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])} {unit}"
    elif "max" in row:
        text = f"{number(row['max'])} {unit} max"
    elif "min" in row:
        text = f"{number(row['min'])} {unit} min"
    else:
        text = "none, reported"
    return text + (", stretch" if row.get("stretch") else "")


def mark(row):
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES or row["figure"] in MODEL_FIGURES:
        return "M"
    if bench in SCHEMATIC_BENCHES:
        return "S"
    if bench in RTL_BENCHES:
        return "RTL"
    if bench in ROUTED_BENCHES:
        return "routed"
    return "E"


def cell(found, kind):
    figures = sorted(value for value, _, _ in found)
    if len(figures) == 1:
        return f"{number(figures[0])} ({kind})"
    return f"{number(figures[0])} to {number(figures[-1])} ({kind}, {len(figures)} values)"


def results(run):
    table = values(run)
    lines = ["| Row | Limit | tt | ss_cold | ff_hot |", "|---|---|---|---|---|"]
    for row in rows():
        cells = []
        for corner in CORNERS:
            found = table.get((row["name"], corner))
            if found and "statistic" in row:
                worst = max((value for value, _, _ in found), key=abs)
                cells.append(f"{number(worst)} ({mark(row)}, {row['statistic']} of {row['samples']} samples)")
            elif found:
                cells.append(cell(found, mark(row)))
            else:
                cells.append("")
        lines.append(f"| {row['about']} (`{row['name']}`) | {limit(row)} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def model_cases(run, corner):
    """Rows of the model bench's 'case' lines at one corner, as dicts of numbers and words."""
    log = run / "spec" / "model" / corner / "command.log"
    if not log.exists():
        raise SystemExit(f"model cases: no model output at {corner} ({log})")
    cases = []
    for line in log.read_text().splitlines():
        if not line.startswith("case ") or " ERR " in line:
            continue
        words = line.split()[1:]
        case = {"label": words[0]}
        for key, value in zip(words[1::2], words[2::2]):
            try:
                case[key] = float(value)
            except ValueError:
                case[key] = value
        cases.append(case)
    if not cases:
        raise SystemExit(f"model cases: {log} has no case lines")
    return cases


def rm_table(run):
    seen = {}
    for case in model_cases(run, "tt"):
        if case["label"] == "rm":
            seen.setdefault(case["rm"], case)
    if not seen:
        raise SystemExit("tables: the model bench at tt has no R_m cases")
    lines = ["| R_m | C_int code | EXC_LEN | SETTLE_LEN | N | ring-down | Q read |", "|---|---|---|---|---|---|---|"]
    for rm, case in sorted(seen.items()):
        q_read = "no" if math.isnan(case["q_error_pct"]) else "yes"
        lines.append(f"| {rm / 1e3:.0f} kOhm | {case['code']:.0f} | {case['exc']:.0f} | {case['settle']:.0f} "
                     f"| {case['n']:.0f} | {case['amplitude_mv']:.1f} mV | {q_read} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path)
    args = parser.parse_args()
    print(rm_table(args.run))
    print()
    print(results(args.run))


if __name__ == "__main__":
    main()
