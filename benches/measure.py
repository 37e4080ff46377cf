#!/usr/bin/env python3
"""One resonator read at this corner, by the model (block runs first) or on the whole circuit."""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from daerc import blocks, model, reduction  # noqa: E402


def resonator():
    try:
        f0, q, rm = (float(os.environ[name]) for name in ("DAERC_F", "DAERC_Q", "DAERC_RM"))
    except (KeyError, ValueError):
        sys.exit("measure: set DAERC_F, DAERC_Q and DAERC_RM (Hz, 1, Ohm)")
    return model.Resonator.from_fq(f0, q, rm)


def transistor_deck(res, pins, work):
    """benches/measure.sp with this resonator's values and pins."""
    text = (blocks.ROOT / "benches" / "measure.sp").read_text()
    text = re.sub(r"^\.param tmode=.*$", f".param tmode=0 qen={pins.qen} nsel={pins.nsel} div={pins.div} "
                  f"exc_len={pins.exc_len} settle_len={pins.settle_len} cint={pins.code}", text, count=1, flags=re.M)
    text = re.sub(r"^\.param lm=.*$", f".param lm={res.lm:.6g} cm={res.cm:.6g} rm={res.rm:.6g}", text,
                  count=1, flags=re.M)
    (Path(work) / "measure_case.sp").write_text(text)
    return "measure_case"


def main():
    work = os.environ["SIGNOFF_DIR"]
    res = resonator()
    try:
        pins = model.choose_pins(res)
    except model.ModelError as first:
        try:
            pins = model.choose_pins(res, qen=0)
        except model.ModelError as error:
            sys.exit(f"measure: {error}")
        print(f"note: {first}; Q is not read")

    print(f"resonator: f0 {res.f0 / 1e6:.6f} MHz, Q {res.q:.1f}, R_m {res.rm / 1e3:.1f} kOhm, "
          f"L_m {res.lm:.4g} H, C_m {res.cm * 1e15:.4g} fF")
    print(f"pins: DIV {pins.div}, NSEL {pins.nsel} (N = {pins.n}), EXC_LEN {pins.exc_len}, "
          f"SETTLE_LEN {pins.settle_len}, CINT {pins.code}, QEN {pins.qen}")

    if os.environ.get("DAERC_SIM", "model") == "transistors":
        deck = transistor_deck(res, pins, work)
        text = blocks.simulate_text((Path(work) / f"{deck}.sp").read_text(), deck, work)
        counts = {}
        for name in ("m_count", "mf_count", "n1_count", "n2_count", "err_flag", "qv_flag"):
            found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
            if len(found) != 1:
                sys.exit(f"measure: the whole-circuit run printed no {name}, see {deck}_run.log")
            counts[name] = int(float(found[0]))
        m, mf, n1, n2 = (counts[name] for name in ("m_count", "mf_count", "n1_count", "n2_count"))
        source = "transistors"
        if counts["err_flag"]:
            sys.exit(f"measure: ERR is high (M {m}, MF {mf}), so there is no frequency")
    else:
        try:
            params = blocks.run_all(work)
            result = model.measure(res, pins, params)
        except model.ModelError as error:
            sys.exit(f"measure: {error}")
        except reduction.CountError as error:
            sys.exit(f"measure: the sequencer would end with ERR ({error})")
        m, mf, n1, n2 = result.m, result.mf, result.n1, result.n2
        source = "model"
        print(f"ring-down: {result.amplitude * 1e3:.0f} mV at VOUT, peak {result.peak * 1e3:.0f} mV from VMID")

    f = reduction.frequency(m, mf, pins.n, model.F_CLK)
    print(f"counts ({source}): M {m}, MF {mf}, N1 {n1}, N2 {n2}")
    print(f"f = {f / 1e6:.6f} MHz, error {(f / res.f0 - 1) * 1e6:+.0f} ppm against the series resonance")
    if pins.qen and n2 >= 2:
        q = reduction.quality_factor(n1, n2, 1.0, model.TAP_RATIO)
        print(f"Q = {q:.1f}, error {(q / res.q - 1) * 100:+.1f} % against the resonator's own")
    elif pins.qen:
        print(f"Q is not valid: N2 = {n2} is below 2")


if __name__ == "__main__":
    main()
