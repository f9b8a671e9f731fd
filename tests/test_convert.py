#==============================================================================
# test_convert.py  Decoded mean of the convert bench
#==============================================================================
import numpy as np
import pytest

from conftest import load_bench_script

convert = load_bench_script("convert")

PERIOD, T0, VDDD = 48.83e-9, 300e-9, 1.2


def waves(ones_first, count=310, extra_before=0, ready_edge=49):
    """clk edges at T0 + k * PERIOD; dout changes 0.3 ns after each edge."""
    time = np.arange(0, T0 + (count + 2) * PERIOD, 0.2e-9)
    clk = np.zeros_like(time)
    dout = np.zeros_like(time)
    ready = np.zeros_like(time)
    for k in range(1, count + 1):
        edge = T0 + k * PERIOD
        clk[(time >= edge) & (time < edge + PERIOD / 2)] = VDDD
        if k >= ready_edge:
            ready[time >= edge + 0.3e-9] = VDDD
            bit = ones_first(k - ready_edge)
            dout[(time >= edge + 0.3e-9) & (time < edge + PERIOD + 0.3e-9)] = VDDD * bit
    return time, dout, ready, clk


def loop_waves(time, count=310, delay=0.6e-9, late=None, vdda=3.3, held=False):
    """phi2 falls 12 ns before each clk edge; the bit toggles after each fall,
    delay later, or late[1] later in cycle late[0]; held keeps it high."""
    phi2 = np.zeros_like(time)
    bit = np.zeros_like(time)
    level = 0.0
    for k in range(1, count + 1):
        fall = T0 + k * PERIOD - 12e-9
        phi2[(time >= fall - 23.4e-9) & (time < fall)] = vdda
        level = vdda if held else vdda - level
        wait = late[1] if late is not None and k == late[0] else delay
        bit[time >= fall + wait] = level
    return phi2, bit


def prepare(folder, iin, ones_first, delay=0.6e-9, late=None, held=False, **options):
    time, dout, ready, clk = waves(ones_first, **options)
    np.savetxt(folder / "convert_out.txt",
               np.column_stack([time, dout, time, ready, time, clk]))
    np.savetxt(folder / "convert_params.txt", [[iin, PERIOD, T0, VDDD]])
    phi2, bit = loop_waves(time, delay=delay, late=late, held=held)
    np.savetxt(folder / "convert_bit.txt", np.column_stack([time, phi2, time, bit]))


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_exact_code(run_folder, capsys):
    # 87 ones in 256 decode to 25 uA x 87/256 - 2.5 uA = 5.996 uA
    prepare(run_folder, 6e-6, lambda n: 1 if n < 87 else 0)
    assert convert.measure(run_folder) == 0
    result = figures(capsys)
    assert result["ones"] == 87
    assert result["ones_fraction"] == pytest.approx(87 / 256, abs=1e-5)
    assert result["decoded_ua"] == pytest.approx(25 * 87 / 256 - 2.5, abs=1e-4)
    assert result["error_pct"] == pytest.approx(100 * abs(25 * 87 / 256 - 2.5 - 6) / 20, abs=1e-4)


def test_outputs_after_the_window_are_ignored(run_folder, capsys):
    prepare(run_folder, 10e-6, lambda n: 1 if n % 2 == 0 or n >= 256 else 0)
    convert.measure(run_folder)
    assert figures(capsys)["ones"] == 128


def test_first_kept_output_counts(run_folder, capsys):
    prepare(run_folder, 0.0, lambda n: 1 if n == 0 else 0)
    convert.measure(run_folder)
    assert figures(capsys)["ones"] == 1


def test_error_is_a_distance(run_folder, capsys):
    prepare(run_folder, 19e-6, lambda n: 1 if n < 200 else 0)
    convert.measure(run_folder)
    low = figures(capsys)["error_pct"]
    prepare(run_folder, 19e-6, lambda n: 1 if n < 210 else 0)
    convert.measure(run_folder)
    high = figures(capsys)["error_pct"]
    assert low > 0 and high > 0
    assert low == pytest.approx(100 * abs(25 * 200 / 256 - 2.5 - 19) / 20, abs=1e-4)
    assert high == pytest.approx(100 * abs(25 * 210 / 256 - 2.5 - 19) / 20, abs=1e-4)


def test_too_few_outputs_fail(run_folder):
    prepare(run_folder, 6e-6, lambda n: 0, count=200)
    assert convert.measure(run_folder) == 1


def test_no_ready_fails(run_folder):
    prepare(run_folder, 6e-6, lambda n: 0, ready_edge=10 ** 6)
    assert convert.measure(run_folder) == 1


def test_missing_file_fails(run_folder):
    prepare(run_folder, 6e-6, lambda n: 0)
    (run_folder / "convert_out.txt").unlink()
    assert convert.measure(run_folder) == 1


def test_decision_time(run_folder, capsys):
    prepare(run_folder, 6e-6, lambda n: 1 if n < 87 else 0, delay=0.8e-9)
    assert convert.measure(run_folder) == 0
    result = figures(capsys)
    assert result["decide_max_ns"] == pytest.approx(0.8, abs=0.21)
    assert result["bit_changes"] > 250


def test_late_flip_sets_the_decision_time(run_folder, capsys):
    # one slow decision after ready sets the figure
    prepare(run_folder, 6e-6, lambda n: 1 if n < 87 else 0, late=(120, 4e-9))
    assert convert.measure(run_folder) == 0
    assert figures(capsys)["decide_max_ns"] == pytest.approx(4.0, abs=0.21)


def test_slow_decision_before_ready_is_ignored(run_folder, capsys):
    prepare(run_folder, 6e-6, lambda n: 1 if n < 87 else 0, late=(20, 4e-9))
    assert convert.measure(run_folder) == 0
    assert figures(capsys)["decide_max_ns"] < 1.0


def test_missing_bit_file_fails(run_folder):
    prepare(run_folder, 6e-6, lambda n: 1 if n < 87 else 0)
    (run_folder / "convert_bit.txt").unlink()
    assert convert.measure(run_folder) == 1


def test_held_bit_gives_the_code_but_no_decision_time(run_folder, capsys):
    # 20 uA above the DAC's top level: every output is a one and the bit
    # never changes, so the code is printed and the decision time is not
    prepare(run_folder, 20e-6, lambda n: 1, held=True)
    assert convert.measure(run_folder) == 0
    result = figures(capsys)
    assert result["ones_fraction"] == 1.0
    assert result["bit_changes"] == 0
    assert "decide_max_ns" not in result


def test_p2_that_never_falls_fails(run_folder):
    prepare(run_folder, 6e-6, lambda n: 1 if n < 87 else 0)
    data = np.loadtxt(run_folder / "convert_bit.txt")
    data[:, 1] = 0.0
    np.savetxt(run_folder / "convert_bit.txt", data)
    assert convert.measure(run_folder) == 1


def test_agreement_is_model_less_transistors():
    # 90 ones against 87: 3 outputs of 25 uA / 256 over the 20 uA span
    model = np.array([1] * 90 + [0] * 166)
    transistors = np.array([1] * 87 + [0] * 169)
    expected = 100 * 3 * 25 / 256 / 20
    assert convert.agreement_pct(model, transistors) == pytest.approx(expected, abs=1e-9)
    assert convert.agreement_pct(transistors, model) == pytest.approx(-expected, abs=1e-9)


def test_agreement_of_equal_codes_is_zero():
    bits = np.array([1, 0] * 128)
    assert convert.agreement_pct(bits, bits[::-1]) == 0


def test_agreement_needs_whole_codes():
    with pytest.raises(ValueError):
        convert.agreement_pct(np.ones(255), np.ones(256))
    with pytest.raises(ValueError):
        convert.agreement_pct(np.ones(256), np.ones(300))
