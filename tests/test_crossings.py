#==============================================================================
# test_crossings.py  Table of the crossing-corner runs
#==============================================================================
import os
import sys

import pytest

from conftest import load_bench_script

crossings = load_bench_script("crossings")

LOOP_LOG = """\
int1_loop ff_hot_wcs: step_mv=2.5, overshoot_pct=0.3
int1_loop ss_cold_typ: step_mv=2.1, overshoot_pct=7.5
row int1_stability, met on the schematic: 7.5 % (at most 10) at ss_cold_typ
Not a sign-off. Schematic of bias; runs in build/crossings/int1_loop/spec
"""

BIAS_LOG = """\
bias_startup ss_cold_typ: iref_ua=9.8485, settle_us=0.1987
bias_startup ff_hot_wcs: timestep too small; see build/crossings/bias_startup/run.log
row reference_current, missed on the schematic: 12.1 uA (at most 11.8) at ff_hot_wcs
"""


def run_folder_of(folder, bench, corner, seconds, printed="", post=None):
    run = folder / bench / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* deck\n")
    (run / "run.log").write_text("Doing analysis at TEMP = -40.000000\n" + printed)
    os.utime(run / "run.sp", (1000, 1000))
    os.utime(run / "run.log", (1000 + seconds / 2, 1000 + seconds / 2))
    if post is not None:
        (run / "post.log").write_text(post)
        os.utime(run / "post.log", (1000 + seconds, 1000 + seconds))
    else:
        os.utime(run / "run.log", (1000 + seconds, 1000 + seconds))


def prepare(folder):
    (folder / "int1_loop.log").write_text(LOOP_LOG)
    (folder / "bias_startup.log").write_text(BIAS_LOG)
    run_folder_of(folder, "int1_loop", "ss_cold_typ", 90, post="step_mv = 2.1\novershoot_pct = 7.5\n")
    run_folder_of(folder, "int1_loop", "ff_hot_wcs", 30, post="overshoot_pct = 0.3\nstep_mv = 2.5\n")
    run_folder_of(folder, "bias_startup", "ss_cold_typ", 6,
                  "i_dac               =  9.848500e-06 from=  4.500000e-06 to=  5.000000e-06\n"
                  "iref_ua = 9.8485\n")
    run_folder_of(folder, "bias_startup", "ff_hot_wcs", 12, "iref_ua = 0\n")
    (folder / "int1_loop" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nint1_stability,ss_cold_typ,7.5,%,schematic\n"
        "int1_stability,ff_hot_wcs,0.3,%,schematic\n")


def run(monkeypatch, capsys, folder):
    monkeypatch.setattr(sys, "argv", ["crossings.py", str(folder)])
    code = crossings.main()
    return code, capsys.readouterr().out


def line_of(text, start):
    found = [line for line in text.splitlines() if line.startswith(start)]
    assert len(found) == 1, start
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_figures_in_their_corner_columns(tmp_path, monkeypatch, capsys):
    prepare(tmp_path)
    code, text = run(monkeypatch, capsys, tmp_path)
    assert code == 0
    # the first bench read is bias_startup, so its corners lead
    assert line_of(text, "| Figure")[1:] == ["ss_cold_typ", "ff_hot_wcs"]
    assert line_of(text, "| int1_loop.overshoot_pct")[1:] == ["7.5", "0.3"]
    assert line_of(text, "| bias_startup.iref_ua")[1:] == ["9.8485", "failed"]
    assert line_of(text, "| bias_startup.i_dac")[1:] == ["9.8485e-06", "failed"]
    assert "TEMP" not in text
    assert line_of(text, "| int1_stability")[1:] == ["7.5", "0.3"]


def test_failures_and_rows_are_listed(tmp_path, monkeypatch, capsys):
    prepare(tmp_path)
    _, text = run(monkeypatch, capsys, tmp_path)
    assert "- bias_startup at ff_hot_wcs: timestep too small" in text
    assert "- bias_startup: reference_current, missed on the schematic" in text


def test_run_minutes(tmp_path, monkeypatch, capsys):
    prepare(tmp_path)
    _, text = run(monkeypatch, capsys, tmp_path)
    assert line_of(text, "| int1_loop |")[1:] == ["1.5", "0.5"]
    assert line_of(text, "| bias_startup |")[1:] == ["0.1", "0.2"]


def test_log_without_runs_fails(tmp_path, monkeypatch, capsys):
    prepare(tmp_path)
    (tmp_path / "int1_loop.log").write_text("SIGNOFF ERROR: there is no bench int1_loop\n")
    assert run(monkeypatch, capsys, tmp_path)[0] == 1


def test_empty_folder_fails(tmp_path, monkeypatch, capsys):
    assert run(monkeypatch, capsys, tmp_path)[0] == 1


def test_folder_must_be_given(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["crossings.py"])
    assert crossings.main() == 2
