"""Warnings that ngspice's d_cosim code model prints when the co-simulation and the
analog time steps fall out of step (the code model cannot take a time step back)."""

import os
import sys
from pathlib import Path

SIGNS = (
    "output scheduled with impossible delay",
    "simulated event is in the past",
    "XSPICE time is behind vtime",
    "client simulator requested output in the past",
    "Event queue overflow",
    "mismatched XSPICE/co-simulator",
    "d_cosim failed to load",
    # Icarus's own shim, when ngspice takes back a step that the co-simulator has run
    "time reversal",
)


def count_warnings(text):
    """Number of lines that carry one of the code model's warnings."""
    return sum(1 for line in text.splitlines() if any(sign in line for sign in SIGNS))


def main(folder):
    log = Path(folder) / "run.log"
    text = log.read_text()
    if "Circuit:" not in text:
        raise SystemExit(f"{log}: not an ngspice log")
    print(f"cosim_warnings = {count_warnings(text)}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ["SIGNOFF_DIR"])
