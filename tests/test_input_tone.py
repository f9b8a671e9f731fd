#==============================================================================
# test_input_tone.py  Harmonic distortion measurement of input_tone
#==============================================================================
import numpy as np
import pytest

from conftest import load_bench_script

tone = load_bench_script("input_tone")

PERIOD = 48.83e-9
FREQUENCY = 1 / (512 * PERIOD)
START = 1.5e-6
PEAK = 5e-6


def current(time, peak, levels_dbc, frequency=FREQUENCY, spur=None):
    """Sinking current of 10 uA with a tone and harmonics at the given dBc."""
    phase = 2 * np.pi * frequency * (time - 0.5e-6)
    wave = peak * np.sin(phase)
    for order, level in levels_dbc.items():
        wave += peak * 10 ** (level / 20) * np.sin(order * phase + 0.3 * order)
    if spur is not None:
        multiple, level = spur
        wave += peak * 10 ** (level / 20) * np.cos(2 * np.pi * multiple * frequency * time)
    return -(10e-6 + wave)


def prepare(folder, levels_dbc, peak=PEAK, periods=1, frequency=FREQUENCY, spur=None,
            second_dbc=None, end=None):
    end = START + periods / FREQUENCY + PERIOD if end is None else end
    # uneven steps, as a simulator takes them
    steps = 4e-9 * (1 + 0.5 * np.sin(np.arange(int(end / 4e-9) + 10)))
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= end]
    second = current(time, peak, second_dbc or levels_dbc, frequency) / 2
    first = current(time, peak, levels_dbc, frequency, spur)
    np.savetxt(folder / "input_tone.txt", np.column_stack([time, first, time, second]))
    np.savetxt(folder / "input_tone_timing.txt", [[PERIOD, FREQUENCY, START, periods, peak]])


def run(capsys):
    code = tone.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in printed.items()}


def total(levels_dbc):
    return 10 * np.log10(sum(10 ** (level / 10) for level in levels_dbc))


def test_known_harmonics(run_folder, capsys):
    levels = {2: -72.0, 3: -80.0, 4: -86.0, 5: -95.0}
    prepare(run_folder, levels, second_dbc={2: -75.0, 3: -90.0})
    code, figures = run(capsys)
    assert code == 0
    for order, level in levels.items():
        assert figures[f"hd{order}_dbc"] == pytest.approx(level, abs=0.05)
    assert figures["hd_dbc"] == pytest.approx(total(levels.values()), abs=0.05)
    assert figures["hd_in2_dbc"] == pytest.approx(total([-75.0, -90.0]), abs=0.05)
    assert figures["amplitude_ua"] == pytest.approx(5.0, rel=1e-3)
    assert figures["amplitude_in2_ua"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("second, third", [(-72.0, -84.0), (-84.0, -72.0)])
def test_each_harmonic_in_its_own_bin(run_folder, capsys, second, third):
    prepare(run_folder, {2: second, 3: third})
    _, figures = run(capsys)
    assert figures["hd2_dbc"] == pytest.approx(second, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(third, abs=0.05)
    assert figures["hd_dbc"] == pytest.approx(total([second, third]), abs=0.05)


def test_doubled_harmonic_reads_6_db_more(run_folder, capsys):
    prepare(run_folder, {3: -80.0 + 20 * np.log10(2)})
    _, figures = run(capsys)
    assert figures["hd3_dbc"] == pytest.approx(-73.98, abs=0.05)


def test_half_tone_reads_half_amplitude(run_folder, capsys):
    prepare(run_folder, {2: -80.0}, peak=2.5e-6)
    _, figures = run(capsys)
    assert figures["amplitude_ua"] == pytest.approx(2.5, rel=1e-3)
    assert figures["hd2_dbc"] == pytest.approx(-80.0, abs=0.05)


def test_two_periods_and_a_spur_between_harmonics(run_folder, capsys):
    # 2.5 times the tone is bin 5 of a two-period record, between harmonics
    prepare(run_folder, {2: -78.0, 3: -88.0}, periods=2, spur=(2.5, -70.0))
    _, figures = run(capsys)
    assert figures["hd2_dbc"] == pytest.approx(-78.0, abs=0.05)
    assert figures["hd3_dbc"] == pytest.approx(-88.0, abs=0.05)
    assert figures["floor_dbc"] == pytest.approx(-70.0, abs=0.05)


def test_tone_in_another_bin_fails(run_folder, capsys):
    prepare(run_folder, {2: -80.0}, frequency=2 * FREQUENCY)
    assert run(capsys)[0] == 1


def test_record_of_broken_clock_periods_fails(run_folder, capsys):
    prepare(run_folder, {2: -80.0})
    np.savetxt(run_folder / "input_tone_timing.txt",
               [[PERIOD, 1.01 * FREQUENCY, START, 1, PEAK]])
    assert run(capsys)[0] == 1


def test_truncated_run_fails(run_folder, capsys):
    prepare(run_folder, {2: -80.0}, end=START + 0.8 / FREQUENCY)
    assert run(capsys)[0] == 1


def test_garbled_run_fails(run_folder, capsys):
    prepare(run_folder, {2: -80.0})
    with open(run_folder / "input_tone.txt", "a") as handle:
        handle.write("1.0e-05 -1.0e-05 garbled\n")
    assert run(capsys)[0] == 1


def test_missing_timing_fails(run_folder, capsys):
    prepare(run_folder, {2: -80.0})
    (run_folder / "input_tone_timing.txt").unlink()
    assert run(capsys)[0] == 1
