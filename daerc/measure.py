"""make measure: one resonator read at one corner, by the model or on the whole circuit."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from daerc import model


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--f", type=float, required=True, help="series resonance (Hz)")
    parser.add_argument("--q", type=float, required=True, help="quality factor")
    parser.add_argument("--rm", type=float, required=True, help="motional resistance (Ohm)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sim", choices=("model", "transistors"), default="model")
    args = parser.parse_args(argv)

    # a resonator that the IP cannot read is refused before anything is simulated
    res = model.Resonator.from_fq(args.f, args.q, args.rm)
    try:
        model.choose_pins(res, qen=0)
    except model.ModelError as error:
        sys.exit(f"measure: {error}")

    out = Path("build/measure") / f"{args.sim}_{args.corner}"
    env = dict(os.environ, DAERC_F=repr(args.f), DAERC_Q=repr(args.q), DAERC_RM=repr(args.rm),
               DAERC_SIM=args.sim)
    result = subprocess.run(["signoff", "sim", "signoff/daerc.toml", "measure", "--corner", args.corner,
                             "--out", str(out)], env=env, capture_output=True, text=True)
    log = out / "spec" / "measure" / args.corner / "command.log"
    if log.exists():
        print(log.read_text().rstrip())
    if result.returncode != 0 or not log.exists():
        print(result.stdout + result.stderr, file=sys.stderr)
        sys.exit("measure: the run failed")


if __name__ == "__main__":
    main()
