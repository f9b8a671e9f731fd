#==============================================================================
# test_int1_step.py  Settling and leak measurement of int1_step
#==============================================================================
import numpy as np
import pytest

from conftest import load_bench_script, staircase, write_columns

step = load_bench_script("int1_step")

PERIOD, PHASE, GAP, FIRST, STRETCH = 48.83e-9, 23.4e-9, 1e-9, 10e-9, 93.6e-9
C1 = 0.1574


def integrate(leak, bits, inputs=(22.5e-6, -2.5e-6), error_at=None, error=0.0):
    state, states = 0.0, []
    for n, bit in enumerate(bits):
        states.append(C1 * state - 0.8e-6)
        state = (1 - leak) * state + (inputs[0] if bit else inputs[1])
        if n == error_at:
            state += error
    return np.array(states)


def pattern(count, ones=(8, 18, 28, 38)):
    return np.array([1 if n in ones else 0 for n in range(count)])


def write_run(folder, name, copies, bits, stretch):
    period = PERIOD + stretch
    # copy changes at phi1's start, bit just before it
    time, copy = staircase(period, FIRST, copies, 0.0)
    _, level = staircase(period, FIRST, 3.3 * bits, -0.8e-9)
    write_columns(folder / name, time, copy, level)


def prepare(folder, normal_error=0.0, leak=0.003, bits=None):
    bits = pattern(40) if bits is None else bits
    write_run(folder, "int1_step_normal.txt",
              integrate(leak, bits, error_at=8, error=normal_error), bits, 0.0)
    write_run(folder, "int1_step_long.txt", integrate(leak, bits[:20]), bits[:20], STRETCH)
    np.savetxt(folder / "int1_step_timing.txt", [[PERIOD, PHASE, GAP, FIRST]])
    np.savetxt(folder / "int1_step_stretch.txt", [STRETCH])


def test_known_settling_error(run_folder):
    prepare(run_folder, normal_error=-0.2e-2 * 22.5e-6, leak=0.0)
    settle, _, cycle, _ = step.measure(run_folder, 3.3)
    assert cycle == 8
    assert settle == pytest.approx(0.2, rel=1e-3)


def test_settling_sign_does_not_matter(run_folder):
    prepare(run_folder, normal_error=+0.1e-2 * 22.5e-6, leak=0.0)
    assert step.measure(run_folder, 3.3)[0] == pytest.approx(0.1, rel=1e-3)


def test_known_leak(run_folder):
    for leak in (0.003, 0.006):
        prepare(run_folder, leak=leak)
        assert step.measure(run_folder, 3.3)[1] == pytest.approx(100 * leak, rel=1e-3)


def test_gain_reads_negative(run_folder):
    prepare(run_folder, leak=-0.002)
    assert step.measure(run_folder, 3.3)[1] == pytest.approx(-0.2, rel=1e-3)


def test_no_step_fails(run_folder):
    prepare(run_folder, bits=np.zeros(40, dtype=int))
    with pytest.raises(ValueError):
        step.measure(run_folder, 3.3)


def test_truncated_run_fails(run_folder):
    prepare(run_folder)
    lines = (run_folder / "int1_step_long.txt").read_text().splitlines()
    (run_folder / "int1_step_long.txt").write_text("\n".join(lines[:50]) + "\n")
    with pytest.raises(ValueError):
        step.measure(run_folder, 3.3)


def test_missing_file_fails(run_folder):
    prepare(run_folder)
    (run_folder / "int1_step_normal.txt").unlink()
    assert step.main() == 1


def test_garbled_file_fails(run_folder):
    prepare(run_folder)
    (run_folder / "int1_step_timing.txt").write_text("48.83e-9 oops\n")
    assert step.main() == 1


def test_exact_leak_leaves_no_residual(run_folder):
    prepare(run_folder, leak=0.004)
    assert step.measure(run_folder, 3.3)[3] < 1e-12


def test_unmodelled_error_shows_in_residual(run_folder):
    # one cycle's error that no leak explains is left in the fit's residual
    prepare(run_folder, normal_error=20e-9, leak=0.004)
    assert step.measure(run_folder, 3.3)[3] > 1e-10
