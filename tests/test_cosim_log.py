"""Counting the d_cosim warnings in an ngspice log."""

import pytest

from daerc.cosim_log import count_warnings, main

CLEAN = """Circuit: DAERC short case
Warning: xcore.xfe.xdrep:diodeint: IKR too small - model effect disabled!
period_error_ppm = 305.2
"""

LATE = """Circuit: DAERC short case
WARNING: output scheduled with impossible delay (-2e-10) at 3.1e-05/3.1e-05.
Warning simulated event is in the past:
XSPICE time is behind vtime:
period_error_ppm = 305.2
"""


def test_clean_log_has_none():
    assert count_warnings(CLEAN) == 0


def test_each_warning_line_counts_once():
    assert count_warnings(LATE) == 3


def test_time_reversal_of_the_icarus_shim_counts():
    log = CLEAN + "Error: time reversal (7.0585499e-05->7.05847938e-05) in Icarus Shim VPI!\n"
    assert count_warnings(log) == 1


def test_printed_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LATE)
    main(tmp_path)
    assert capsys.readouterr().out.strip() == "cosim_warnings = 3"


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        main(tmp_path)


def test_garbled_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("\x00\x01 not a simulator log\n")
    with pytest.raises(SystemExit):
        main(tmp_path)
