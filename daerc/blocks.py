"""Block runs that give the model its parameters, at the corner signoff sets."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from daerc.model import Blocks, ModelError

ROOT = Path(__file__).resolve().parent.parent

DECKS = ("model_integrator", "model_comparator", "offset", "drift", "taps", "model_noise")


# Deck assembly

def subckt_names(text):
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def expand(lines, defined):
    """Deck lines with the project's includes resolved: a cell that the netlist defines is
    dropped and every other project file is inlined, so that the run reads nothing from the
    project tree once it has started."""
    out = []
    for line in lines:
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.I)
        if not match:
            out.append(line.replace("$ROOT", str(ROOT)))
            continue
        path = Path(match.group(1).strip("\"'"))
        path = path if path.is_absolute() else ROOT / path
        text = path.read_text()
        names = subckt_names(text)
        if names and names <= defined:
            continue
        if ROOT in path.parents:
            out.extend(expand(text.splitlines(), defined))
        else:
            out.append(f".include {path}")
    return out


def localise(text, work):
    """Copies every project file that a deck line still names (the sequencer's image, the count
    reader) into the work folder and points the line at the copy."""
    work = Path(work).resolve()

    def copy(match):
        source = Path(match.group(0))
        if not source.is_file():
            raise ModelError(f"{source} is missing; run make build")
        # signoff's header and netlist are in the work folder already
        if source.resolve().parent != work:
            (work / source.name).write_bytes(source.read_bytes())
        return f"./{source.name}"
    return re.sub(rf"{re.escape(str(ROOT))}/[\w./-]+", copy, text)


def compose(text, header, netlist, work="."):
    """A deck with signoff's header and netlist in place of its own cells."""
    lines = text.splitlines()
    defined = subckt_names(Path(netlist).read_text())
    body = expand(lines[1:], defined)
    return localise("\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n", work)


def simulate(deck, work, env=os.environ):
    """Runs one deck of benches/ in the work folder and returns its output; a failed run raises."""
    return simulate_text((ROOT / "benches" / f"{deck}.sp").read_text(), deck, work, env)


def prepare(deck_text, deck, work, env=os.environ):
    """Writes the run's deck, with every input it reads copied into the work folder."""
    work = Path(work)
    path = work / f"{deck}_run.sp"
    path.write_text(compose(deck_text, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], work))
    return path


def simulate_text(deck_text, deck, work, env=os.environ):
    return run_prepared(prepare(deck_text, deck, work, env), deck)


def run_prepared(path, deck):
    work = path.parent
    result = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / f"{deck}_run.log").write_text(output)
    if result.returncode != 0:
        raise ModelError(f"{deck}: ngspice exited with {result.returncode}, see {deck}_run.log")
    return output


# Output readers

def figure(text, name, deck):
    match = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if len(match) != 1:
        raise ModelError(f"{deck}: expected one '{name} = ...' line, found {len(match)}")
    try:
        return float(match[0])
    except ValueError:
        raise ModelError(f"{deck}: '{name}' is not a number: {match[0]}") from None


def read_integrator(text):
    if "integrator runs end" not in text:
        raise ModelError("model_integrator: the run did not reach its end")
    rows = {}
    noise = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["ac"]:
            if len(fields) != 7:
                raise ModelError(f"model_integrator: garbled line '{line}'")
            code, f, zr, zi, hr, hi = int(float(fields[1])), *map(float, fields[2:])
            rows.setdefault(code, []).append((f, complex(zr, zi), complex(hr, hi)))
        elif fields[:1] == ["noise"]:
            if len(fields) != 3:
                raise ModelError(f"model_integrator: garbled line '{line}'")
            noise[int(float(fields[1]))] = float(fields[2])
    if sorted(rows) != list(range(1, 8)) or sorted(noise) != list(range(1, 8)):
        raise ModelError(f"model_integrator: codes {sorted(rows)} with AC data, {sorted(noise)} with noise")
    freq = np.array([f for f, _, _ in rows[1]])
    for code, data in rows.items():
        if len(data) != len(freq) or any(abs(f / g - 1) > 1e-9 for (f, _, _), g in zip(data, freq)):
            raise ModelError(f"model_integrator: code {code} has other frequencies than code 1")
    z_in = {code: np.array([z for _, z, _ in data]) for code, data in rows.items()}
    h_out = {code: np.array([h for _, _, h in data]) for code, data in rows.items()}
    return freq, z_in, h_out, noise


def read_comparator(text):
    if "comparator runs end" not in text:
        raise ModelError("model_comparator: the run did not reach its end")
    table = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["delay"]:
            if len(fields) != 5:
                raise ModelError(f"model_comparator: garbled line '{line}'")
            table.append(tuple(map(float, fields[1:])))
    if len(table) < 4:
        raise ModelError(f"model_comparator: {len(table)} delay rows, at least 4 needed")
    amplitude, slope, rise, fall = (np.array(column) for column in zip(*table))
    return slope, rise, fall


def read_drift(text):
    drift = {}
    level = {}
    for line in text.splitlines():
        match = re.match(r"^case code (\S+) drift_uv_per_us (\S+) level_mv (\S+)", line)
        if match:
            code = int(float(match.group(1)))
            drift[code] = float(match.group(2))
            level[code] = float(match.group(3)) * 1e-3
    if sorted(drift) != list(range(1, 8)):
        raise ModelError(f"drift: codes {sorted(drift)} measured, 1 to 7 needed")
    figure(text, "drift_uv_per_us", "drift")
    return drift, level


# All block runs of one corner

def run_all(work, env=os.environ, jobs=1):
    """Simulates every block deck in `work` and returns the model's parameters."""
    paths = [prepare((ROOT / "benches" / f"{deck}.sp").read_text(), deck, work, env) for deck in DECKS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outputs = dict(zip(DECKS, pool.map(run_prepared, paths, DECKS)))
    return read_outputs(outputs, float(env["SIGNOFF_VDD"]))


def read_outputs(outputs, vdd):
    """The model's parameters from the printed output of every block deck."""
    missing = [deck for deck in DECKS if deck not in outputs]
    if missing:
        raise ModelError(f"no output from {', '.join(missing)}")
    freq, z_in, h_out, noise_integrator = read_integrator(outputs["model_integrator"])
    slope, delay_rise, delay_fall = read_comparator(outputs["model_comparator"])
    offset = outputs["offset"]
    taps = outputs["taps"]
    drift, level = read_drift(outputs["drift"])

    # The residual is the mean of the two trip points; the droop over 1 ms in mV is V/s.
    residual = 0.5e-3 * (figure(offset, "residual_up_mv", "offset") + figure(offset, "residual_down_mv", "offset"))
    droop = figure(offset, "droop_mv", "offset")

    return Blocks(
        freq=freq, z_in=z_in, h_out=h_out,
        slope=slope, delay_rise=delay_rise, delay_fall=delay_fall,
        residual=residual, droop=droop,
        drift=drift, release_level=level,
        tap_50=figure(taps, "t50_mv", "taps") * 1e-3,
        tap_200=figure(taps, "t200_mv", "taps") * 1e-3,
        noise_comparator=figure(outputs["model_noise"], "comparator_noise_v", "model_noise"),
        noise_integrator=noise_integrator,
        vdd=vdd,
    ).check()
