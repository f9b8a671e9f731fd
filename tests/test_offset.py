#==============================================================================
# test_offset.py  Zero-input reading of the offset bench
#==============================================================================
import numpy as np
import pytest

from conftest import load_bench_script, staircase, write_columns

offset = load_bench_script("offset")

PERIOD, PHASE, GAP, FIRST = 48.83e-9, 23.4e-9, 1e-9, 10e-9
SPAN = 20e-6


def prepare(folder, error, copy_gain=0.1574, dac_gain=1.0, cycles=26):
    bits = np.array([1 if n % 10 == 3 else 0 for n in range(cycles)])
    state, copies = 0.0, []
    for bit in bits:
        copies.append(copy_gain * state + 0.3e-6)
        state += dac_gain * (22.5e-6 if bit else -2.5e-6) + error
    time, copy = staircase(PERIOD, FIRST, np.array(copies), 0.0)
    _, level = staircase(PERIOD, FIRST, 3.3 * bits, -0.8e-9)
    write_columns(folder / "offset_run.txt", time, copy, level)
    np.savetxt(folder / "offset_timing.txt", [[PERIOD, PHASE, GAP, FIRST]])


def read(capsys):
    out = capsys.readouterr().out
    return float(out.split("=")[1])


@pytest.mark.parametrize("error", [40e-9, -120e-9])
def test_known_offset(run_folder, capsys, error):
    prepare(run_folder, error)
    assert offset.main() == 0
    # excess current into the integrator reads as less light
    assert read(capsys) == pytest.approx(-100 * error / SPAN, rel=1e-3)


def test_reference_gain_cancels(run_folder, capsys):
    prepare(run_folder, 40e-9 * 1.1, dac_gain=1.1, copy_gain=0.16)
    offset.main()
    assert read(capsys) == pytest.approx(-100 * 40e-9 / SPAN, rel=1e-3)


def test_run_ending_after_the_last_reading(run_folder, capsys):
    prepare(run_folder, 40e-9)
    data = np.loadtxt(run_folder / "offset_run.txt")
    end = FIRST + 24 * PERIOD + PHASE - 0.5e-9
    last = [np.interp(end, data[:, 0], column) for column in data.T]
    np.savetxt(run_folder / "offset_run.txt", np.vstack([data[data[:, 0] < end], last]))
    assert offset.main() == 0
    assert read(capsys) == pytest.approx(-100 * 40e-9 / SPAN, rel=1e-3)


def test_short_run_fails(run_folder):
    prepare(run_folder, 40e-9, cycles=24)
    assert offset.main() == 1


def test_missing_file_fails(run_folder):
    prepare(run_folder, 40e-9)
    (run_folder / "offset_timing.txt").unlink()
    assert offset.main() == 1


def test_garbled_file_fails(run_folder):
    prepare(run_folder, 40e-9)
    (run_folder / "offset_run.txt").write_text("0 1 2\nnot numbers\n")
    assert offset.main() == 1
