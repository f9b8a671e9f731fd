#==============================================================================
# test_input_loop.py  Step overshoot of the input stage from paired runs
#==============================================================================
import numpy as np
import pytest

from conftest import load_bench_script

input_loop = load_bench_script("input_loop")

PERIOD, PHASE, GAP, FIRST = 48.83e-9, 23.4e-9, 1e-9, 10e-9
START = FIRST + 4 * PERIOD
END = FIRST + 6 * PERIOD


def response(time, zeta, omega=2e8):
    """Unit second-order step response from START on."""
    t = np.clip(time - START, 0, None)
    root = np.sqrt(1 - zeta ** 2)
    return 1 - np.exp(-zeta * omega * t) * (np.cos(root * omega * t)
                                            + zeta / root * np.sin(root * omega * t))


def feedthrough(time):
    """Spikes at every phase edge, common to both runs of a pair."""
    wave = np.zeros_like(time)
    for edge in np.arange(FIRST, END, PERIOD / 2):
        wave += 2e-6 * np.exp(-np.clip(time - edge, 0, None) / 0.4e-9) * (time >= edge)
    return wave


def write_run(path, time, light, mirror_volts, edges=True):
    common = feedthrough(time) if edges else 0.0
    out1 = light + common
    out2 = 0.5 * light + common
    pin = light
    half = 0.125 + (mirror_volts + 1e4 * common) / 2
    columns = []
    for wave in (out1, out2, pin, half, half):
        columns += [time, wave + 0 * time]
    np.savetxt(path, np.column_stack(columns))


def prepare(folder, zeta_low, zeta_high, step=1e-6, ohms=1e4, points=20000):
    time = np.linspace(0, END, points)
    for level, base_light, zeta in (("low", 0.0, zeta_low), ("high", 19e-6, zeta_high)):
        shape = response(time, zeta)
        write_run(folder / f"input_loop_{level}_base.txt", time,
                  base_light + 0 * time, ohms * base_light + 0 * time)
        write_run(folder / f"input_loop_{level}_step.txt", time,
                  base_light + step * shape, ohms * (base_light + step * shape))
    np.savetxt(folder / "input_loop_timing.txt", [[PERIOD, PHASE, GAP, FIRST]])


def expected(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))


def run(capsys):
    code = input_loop.main()
    lines = capsys.readouterr().out.splitlines()
    return code, {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("zeta_low, zeta_high", [(0.7, 0.55), (0.55, 0.7)])
def test_larger_overshoot_wins(run_folder, capsys, zeta_low, zeta_high):
    prepare(run_folder, zeta_low, zeta_high)
    code, figures = run(capsys)
    assert code == 0
    assert figures["overshoot_low_pct"] == pytest.approx(expected(zeta_low), rel=5e-3)
    assert figures["overshoot_high_pct"] == pytest.approx(expected(zeta_high), rel=5e-3)
    assert figures["overshoot_pct"] == pytest.approx(expected(0.55), rel=5e-3)


def test_falling_step_reads_the_same(run_folder, capsys):
    prepare(run_folder, 0.6, 0.6, step=-1e-6)
    _, figures = run(capsys)
    assert figures["overshoot_pct"] == pytest.approx(expected(0.6), rel=5e-3)


def test_gains_and_offset(run_folder, capsys):
    prepare(run_folder, 0.6, 0.6)
    _, figures = run(capsys)
    assert figures["gain1"] == pytest.approx(1.0, rel=1e-3)
    assert figures["gain2"] == pytest.approx(0.5, rel=1e-3)
    # the edge spikes are the only difference from the photocurrent at dark
    spikes = np.mean(feedthrough(np.linspace(FIRST + 5 * PERIOD, FIRST + 6 * PERIOD, 200000)))
    assert figures["offset1_na"] == pytest.approx(1e9 * spikes, rel=2e-2)


def test_no_step_fails(run_folder, capsys):
    prepare(run_folder, 0.6, 0.6, step=0.0)
    assert run(capsys)[0] == 1


def test_truncated_run_fails(run_folder, capsys):
    prepare(run_folder, 0.6, 0.6)
    path = run_folder / "input_loop_high_step.txt"
    data = np.loadtxt(path)
    np.savetxt(path, data[: len(data) * 2 // 3])
    assert run(capsys)[0] == 1


def test_missing_file_fails(run_folder, capsys):
    prepare(run_folder, 0.6, 0.6)
    (run_folder / "input_loop_low_base.txt").unlink()
    assert run(capsys)[0] == 1


def test_garbled_file_fails(run_folder, capsys):
    prepare(run_folder, 0.6, 0.6)
    (run_folder / "input_loop_low_step.txt").write_text("0 1 2 3\nnot numbers\n")
    assert run(capsys)[0] == 1
