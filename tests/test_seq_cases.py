"""Sequencer replay cases: committed files against the generator, and the bench against a bad file."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from daerc import seq_cases

ROOT = Path(__file__).resolve().parent.parent
SMALL_CASE = "q51.case"


def test_committed_cases_are_current(tmp_path):
    seq_cases.write_cases(tmp_path)
    made = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in seq_cases.CASE_DIR.iterdir())
    assert made == committed, "run make seq-cases and commit the case files"
    for name in made:
        assert (tmp_path / name).read_text() == (seq_cases.CASE_DIR / name).read_text(), \
            f"{name} differs from the generator's; run make seq-cases"


# Bench script on one case

def run_bench(tmp_path, text):
    cases = tmp_path / "cases"
    cases.mkdir()
    (cases / SMALL_CASE).write_text(text)
    (cases / seq_cases.INDEX).write_text(f"{seq_cases.NOTICE}\n{SMALL_CASE}\n")
    work = tmp_path / "work"
    work.mkdir()
    env = dict(os.environ, SEQ_CASES=str(cases), SIGNOFF_DIR=str(work))
    return subprocess.run(["bash", "benches/seq_bench.sh"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=600)


def edge_line(lines):
    """Index of the frequency release's tenth edge."""
    return next(i for i, line in enumerate(lines) if line.startswith("list 1 ")) + 10


def garble_edge(lines):
    lines[edge_line(lines)] = "4a1.250 1"


def swap_edges(lines):
    index = edge_line(lines)
    lines[index], lines[index + 1] = lines[index + 1], lines[index]


def wrong_count(lines):
    index = next(i for i, line in enumerate(lines) if line.startswith("expect "))
    fields = lines[index].split()
    fields[2] = str(int(fields[2]) + 1)
    lines[index] = " ".join(fields)


def cut_short(lines):
    del lines[edge_line(lines):]


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog not installed")


@needs_icarus
def test_bench_passes_a_good_case(tmp_path):
    result = run_bench(tmp_path, (seq_cases.CASE_DIR / SMALL_CASE).read_text())
    assert result.returncode == 0, result.stdout + result.stderr
    assert "case q51: pass" in result.stdout


@needs_icarus
@pytest.mark.parametrize("garble", [garble_edge, swap_edges, wrong_count, cut_short])
def test_bench_fails_a_garbled_case(tmp_path, garble):
    lines = (seq_cases.CASE_DIR / SMALL_CASE).read_text().splitlines()
    garble(lines)
    result = run_bench(tmp_path, "\n".join(lines) + "\n")
    assert result.returncode != 0
    assert "unlisted miss: q51" in result.stdout
