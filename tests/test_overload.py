#==============================================================================
# test_overload.py  Overload recovery measurement
#==============================================================================
import sys

import numpy as np
import pytest

from conftest import load_bench_script, staircase

overload = load_bench_script("overload")

PERIOD, PHASE, GAP, EDGE = 48.83e-9, 23.4e-9, 1e-9, 10e-9
FIRST, SKIP, WINDOW, OVER, RECOVERY = 3, 16, 128, 300, 32
BACK = SKIP + WINDOW + OVER


def alternating(count, start=0):
    return [(n + start) % 2 for n in range(count)]


def stream(after_back, before=None):
    """Outputs from the first cycle after reset: limit cycle, overload, recovery."""
    before = alternating(SKIP + WINDOW) if before is None else before
    tail = list(after_back) + alternating(RECOVERY + WINDOW + 2 - len(after_back))
    return before + [1] * OVER + tail


def prepare(folder, outputs, level=3.3):
    values = [0] * FIRST + list(outputs)
    # the bit changes just after the fall of phi2 that ends the cycle before
    time, bit = staircase(PERIOD, EDGE, level * np.array(values, float),
                          2 * PHASE + GAP + 0.7e-9 - PERIOD, points=12)
    np.savetxt(folder / "overload.txt", np.column_stack([time, bit]))
    np.savetxt(folder / "overload_timing.txt", [[PERIOD, PHASE, EDGE, FIRST, SKIP, WINDOW, OVER]])


def run(monkeypatch, capsys, recovery=RECOVERY):
    monkeypatch.setattr(sys, "argv", ["overload.py", str(recovery)])
    code = overload.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}


def window_with(ones):
    return [1] * ones + [0] * (WINDOW - ones)


@pytest.mark.parametrize("ones, reading", [(66, 10.390625), (62, 9.609375)])
def test_known_error_either_side(run_folder, monkeypatch, capsys, ones, reading):
    prepare(run_folder, stream(alternating(RECOVERY) + window_with(ones)))
    code, figures = run(monkeypatch, capsys)
    assert code == 0
    assert figures["reference_ua"] == pytest.approx(10.0, abs=1e-9)
    assert figures["recovered_ua"] == pytest.approx(reading, abs=1e-9)
    assert figures["error_pct"] == pytest.approx(1.953125, abs=1e-6)
    assert figures["recovered_cycles"] == -1


def test_reference_off_centre(run_folder, monkeypatch, capsys):
    before = [0] * SKIP + window_with(70)
    prepare(run_folder, stream(alternating(RECOVERY) + window_with(66), before=before))
    _, figures = run(monkeypatch, capsys)
    assert figures["reference_ua"] == pytest.approx(11.171875, abs=1e-9)
    assert figures["error_pct"] == pytest.approx(3.90625, abs=1e-6)


def test_recovery_after_ten_ones(run_folder, monkeypatch, capsys):
    prepare(run_folder, stream([1] * 10))
    code, figures = run(monkeypatch, capsys)
    assert code == 0
    assert figures["overload_ua"] == pytest.approx(22.5, abs=1e-9)
    assert figures["error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["recovered_cycles"] == 7


def test_shorter_recovery_reads_the_tail(run_folder, monkeypatch, capsys):
    prepare(run_folder, stream([1] * 10))
    _, figures = run(monkeypatch, capsys, recovery=6)
    assert figures["error_pct"] == pytest.approx(1.953125, abs=1e-6)


def test_truncated_run_fails(run_folder, monkeypatch, capsys):
    prepare(run_folder, stream([1] * 10)[:BACK + RECOVERY + WINDOW - 5])
    assert run(monkeypatch, capsys)[0] == 1


def test_bit_between_rails_fails(run_folder, monkeypatch, capsys):
    prepare(run_folder, stream([1] * 10), level=1.6)
    assert run(monkeypatch, capsys)[0] == 1


def test_garbled_timing_fails(run_folder, monkeypatch, capsys):
    prepare(run_folder, stream([1] * 10))
    (run_folder / "overload_timing.txt").write_text("4.883e-08 2.34e-08 1e-08 3 16\n")
    assert run(monkeypatch, capsys)[0] == 1


def test_missing_run_fails(run_folder, monkeypatch, capsys):
    prepare(run_folder, stream([1] * 10))
    (run_folder / "overload.txt").unlink()
    assert run(monkeypatch, capsys)[0] == 1


def test_recovery_must_be_given(run_folder, monkeypatch, capsys):
    prepare(run_folder, stream([1] * 10))
    monkeypatch.setattr(sys, "argv", ["overload.py"])
    assert overload.main() == 2
