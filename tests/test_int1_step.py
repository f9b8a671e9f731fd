#==============================================================================
# test_int1_step.py  Settling and leak measurement of int1_step
#==============================================================================
import numpy as np
import pytest

from conftest import load_bench_script

step = load_bench_script("int1_step")

PERIOD, PHASE, GAP, FIRST, STRETCH = 48.83e-9, 23.4e-9, 1e-9, 10e-9, 93.6e-9
KSTEP = 26
BIAS = 70e-6
C1 = 0.1574
CYCLES = 68


def copy_wave(values, stretch1, stretch2, points=60):
    """Copy current that holds values[n] from phi2 of cycle n, when copier b
    samples, to phi2 of the next cycle."""
    period = PERIOD + stretch1 + stretch2
    time = np.linspace(0, FIRST + len(values) * period, points * len(values))
    cycle = np.clip(np.floor((time - FIRST) / period).astype(int), 0, len(values) - 1)
    into = time - FIRST - cycle * period
    index = np.where(into >= PHASE + stretch1 + GAP, cycle, cycle - 1).clip(0)
    return time, np.asarray(values)[index]


def write_run(folder, name, values, stretch1=0.0, stretch2=0.0):
    np.savetxt(folder / f"int1_step_{name}.txt",
               np.column_stack(copy_wave(values, stretch1, stretch2)))


def stepped_wave(values, stretch1, stretch2, points=60):
    """Copy current that holds values[n] from phi2 of cycle n to phi2 of the
    next cycle, with only cycle KSTEP, the last, stretched."""
    starts = FIRST + np.arange(len(values)) * PERIOD
    length = np.full(len(values), PERIOD)
    length[KSTEP] += stretch1 + stretch2
    time = np.linspace(0, starts[-1] + length[-1], points * len(values))
    cycle = np.clip(np.searchsorted(starts, time, side="right") - 1, 0, len(values) - 1)
    into = time - starts[cycle]
    sampling = PHASE + GAP + np.where(cycle == KSTEP, stretch1, 0.0)
    index = np.where(into >= sampling, cycle, cycle - 1).clip(0)
    return time, np.asarray(values)[index]


def step_runs(folder, state, error_a=0.0, error_b=0.0, history=0.0):
    """The copy of copier b about a 25 uA step into copier a in cycle KSTEP:
    C1 x -25 uA when settled, plus copier a's error with phi2 stretched, plus
    both errors with normal phases. history is an error that every run
    carries into the step from the cycles before it."""
    settled = np.full(KSTEP + 1, C1 * (BIAS - state) + history)
    settled[KSTEP] -= C1 * 25e-6
    long2 = settled.copy()
    long2[KSTEP] += C1 * error_a
    normal = long2.copy()
    normal[KSTEP] += C1 * error_b
    for name, values, stretch1, stretch2 in (("normal", normal, 0.0, 0.0),
                                              ("long2", long2, 0.0, STRETCH),
                                              ("long", settled, STRETCH, STRETCH)):
        np.savetxt(folder / f"int1_step_{state_name(state)}_{name}.txt",
                   np.column_stack(stepped_wave(values, stretch1, stretch2)))


def state_name(state):
    return "up" if state > 0 else "down"


def held_run(folder, name, state, leak, delta):
    """The copy of copier b, which holds BIAS - state; the state moves by
    +-6.25 uA a cycle about its level and loses leak * level a cycle, plus
    delta."""
    copy = np.full(CYCLES, C1 * BIAS)
    level = state
    for n in range(step.RELEASE_CYCLE, CYCLES):
        swing = 6.25e-6 if (n - step.RELEASE_CYCLE) % 2 == 0 else -6.25e-6
        level = level - leak * level + delta
        copy[n] = C1 * (BIAS - (level + swing))
    write_run(folder, name, copy)


def prepare(folder, leak_plus=0.003, leak_minus=0.003, delta=2e-9, error_a=0.0, error_b=0.0,
            error_down_a=0.0, error_down_b=0.0):
    step_runs(folder, 15e-6, error_a, error_b, history=3e-9)
    step_runs(folder, -15e-6, error_down_a, error_down_b, history=-5e-9)
    held_run(folder, "plus", 15e-6, leak_plus, delta)
    held_run(folder, "zero", 0.0, 0.0, delta)
    held_run(folder, "minus", -15e-6, leak_minus, delta)
    np.savetxt(folder / "int1_step_timing.txt", [[PERIOD, PHASE, GAP, FIRST, KSTEP]])
    np.savetxt(folder / "int1_step_stretch.txt", [STRETCH])


def test_known_settling_errors(run_folder):
    prepare(run_folder, error_a=-0.2e-2 * 25e-6, error_b=0.05e-2 * 25e-6,
            error_down_a=0.03e-2 * 25e-6, error_down_b=-0.01e-2 * 25e-6)
    settle, _, _ = step.measure(run_folder)
    assert settle["up"][0] == pytest.approx(0.2, rel=1e-3)
    assert settle["up"][1] == pytest.approx(0.05, rel=1e-3)
    assert settle["down"][0] == pytest.approx(0.03, rel=1e-3)
    assert settle["down"][1] == pytest.approx(0.01, rel=1e-3)


def test_worse_copier_in_both_orders(run_folder, capsys):
    for error_a, error_b, worse in ((0.1e-2, 0.3e-2, 0.3), (0.3e-2, -0.1e-2, 0.3)):
        prepare(run_folder, error_a=error_a * 25e-6, error_b=error_b * 25e-6)
        assert step.main() == 0
        out = capsys.readouterr().out
        assert f"settle_pct = {worse:.5f}" in out


def test_worse_state_in_both_orders(run_folder, capsys):
    for up, down in ((0.1e-2, 0.25e-2), (0.25e-2, 0.1e-2)):
        prepare(run_folder, error_a=up * 25e-6, error_down_a=down * 25e-6)
        assert step.main() == 0
        assert "settle_pct = 0.25000" in capsys.readouterr().out


def test_stretch_of_the_wrong_cycle_fails(run_folder):
    prepare(run_folder)
    values = np.loadtxt(run_folder / "int1_step_timing.txt")
    values[4] = KSTEP + 1
    np.savetxt(run_folder / "int1_step_timing.txt", [values])
    with pytest.raises(ValueError):
        step.measure(run_folder)


def test_known_leak_of_each_sign(run_folder):
    prepare(run_folder, leak_plus=0.002, leak_minus=0.006)
    _, leak_plus, leak_minus = step.measure(run_folder)
    assert leak_plus == pytest.approx(0.2, rel=0.03)
    assert leak_minus == pytest.approx(0.6, rel=0.03)


def test_worse_leak_in_both_orders(run_folder, capsys):
    for plus, minus in ((0.002, 0.004), (0.004, 0.002)):
        prepare(run_folder, leak_plus=plus, leak_minus=minus)
        assert step.main() == 0
        reported = float(capsys.readouterr().out.split("leak_pct = ")[1].split()[0])
        assert reported == pytest.approx(0.4, rel=0.03)


def test_drift_is_not_read_as_leak(run_folder):
    prepare(run_folder, leak_plus=0.0, leak_minus=0.0, delta=40e-9)
    _, leak_plus, leak_minus = step.measure(run_folder)
    assert abs(leak_plus) < 0.01 and abs(leak_minus) < 0.01


def test_gain_above_one_reads_negative(run_folder):
    prepare(run_folder, leak_plus=-0.002, leak_minus=-0.002)
    _, leak_plus, leak_minus = step.measure(run_folder)
    assert leak_plus == pytest.approx(-0.2, rel=0.03)
    assert leak_minus == pytest.approx(-0.2, rel=0.03)


def test_no_step_fails(run_folder):
    prepare(run_folder)
    np.savetxt(run_folder / "int1_step_up_long.txt",
               np.column_stack(stepped_wave(np.full(KSTEP + 1, C1 * BIAS), STRETCH, STRETCH)))
    with pytest.raises(ValueError):
        step.measure(run_folder)


def test_truncated_run_fails(run_folder):
    prepare(run_folder)
    path = run_folder / "int1_step_minus.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(ValueError):
        step.measure(run_folder)


def test_garbled_run_fails(run_folder):
    prepare(run_folder)
    path = run_folder / "int1_step_plus.txt"
    path.write_text(path.read_text().replace("e-05", "e-0x", 3))
    with pytest.raises(ValueError):
        step.measure(run_folder)


def test_missing_run_fails(run_folder):
    prepare(run_folder)
    (run_folder / "int1_step_zero.txt").unlink()
    assert step.main() == 1
