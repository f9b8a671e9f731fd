#==============================================================================
# test_overshoot.py  Step overshoot measurement of the loop benches
#==============================================================================
import sys

import numpy as np
import pytest

from conftest import load_bench_script

overshoot = load_bench_script("overshoot")

PERIOD, PHASE, GAP, FIRST = 48.83e-9, 23.4e-9, 1e-9, 10e-9


def response(time, start, size, zeta, omega=1.2e9):
    """Second-order step response of the given damping from start on."""
    t = np.clip(time - start, 0, None)
    root = np.sqrt(1 - zeta ** 2)
    shape = 1 - np.exp(-zeta * omega * t) * (np.cos(root * omega * t)
                                             + zeta / root * np.sin(root * omega * t))
    return size * shape


def prepare(folder, zeta, size=5e-3, cycle=4, phase=1, glitch=0.0):
    time = np.linspace(0, FIRST + 6 * PERIOD, 30000)
    start = FIRST + cycle * PERIOD + (phase - 1) * (PHASE + GAP)
    common = 1.4 + glitch * np.exp(-np.clip(time - start, 0, None) / 0.3e-9) * (time >= start)
    step = common + response(time, start, size, zeta)
    np.savetxt(folder / "loop_base.txt", np.column_stack([time, common]))
    np.savetxt(folder / "loop_step.txt", np.column_stack([time, step]))
    np.savetxt(folder / "loop_timing.txt", [[PERIOD, PHASE, GAP, FIRST]])


def run(monkeypatch, capsys, cycle=4, phase=1):
    monkeypatch.setattr(sys, "argv", ["overshoot.py", "loop", str(cycle), str(phase)])
    code = overshoot.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}


@pytest.mark.parametrize("zeta", [0.4, 0.6])
def test_known_overshoot(run_folder, monkeypatch, capsys, zeta):
    prepare(run_folder, zeta)
    expected = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    code, figures = run(monkeypatch, capsys)
    assert code == 0
    assert figures["overshoot_pct"] == pytest.approx(expected, rel=2e-3)


def test_falling_step_reads_the_same(run_folder, monkeypatch, capsys):
    prepare(run_folder, 0.5, size=-5e-3)
    code, figures = run(monkeypatch, capsys)
    assert figures["overshoot_pct"] == pytest.approx(16.30, rel=2e-3)
    assert figures["step_mv"] == pytest.approx(-5.0, rel=1e-3)


def test_common_glitch_cancels(run_folder, monkeypatch, capsys):
    prepare(run_folder, 0.8, glitch=20e-3)
    _, figures = run(monkeypatch, capsys)
    assert figures["overshoot_pct"] == pytest.approx(1.516, rel=5e-3)


def test_overdamped_reads_zero(run_folder, monkeypatch, capsys):
    prepare(run_folder, 0.99)
    _, figures = run(monkeypatch, capsys)
    assert figures["overshoot_pct"] < 1e-3


def test_phase_two_window(run_folder, monkeypatch, capsys):
    prepare(run_folder, 0.5, phase=2)
    _, figures = run(monkeypatch, capsys, phase=2)
    assert figures["overshoot_pct"] == pytest.approx(16.30, rel=2e-3)


def test_wrong_window_finds_no_step(run_folder, monkeypatch, capsys):
    prepare(run_folder, 0.5, cycle=4)
    code, _ = run(monkeypatch, capsys, cycle=2)
    assert code == 1


def test_truncated_run_fails(run_folder, monkeypatch, capsys):
    prepare(run_folder, 0.5)
    data = np.loadtxt(run_folder / "loop_step.txt")
    np.savetxt(run_folder / "loop_step.txt", data[: len(data) // 2])
    assert run(monkeypatch, capsys)[0] == 1


def test_missing_file_fails(run_folder, monkeypatch, capsys):
    prepare(run_folder, 0.5)
    (run_folder / "loop_base.txt").unlink()
    assert run(monkeypatch, capsys)[0] == 1
