#==============================================================================
# test_dac_mismatch.py  Statistics of the sampled DAC levels
#==============================================================================
import csv
import sys

import pytest

from conftest import load_bench_script

dac_mismatch = load_bench_script("dac_mismatch")

SAMPLES = 30
GAINS = [0.01 if number % 2 else -0.01 for number in range(1, SAMPLES + 1)]


def write_sample(folder, number, gain, lines=None):
    run = folder / "spec" / "dac_levels" / f"tt_sample_{number}"
    run.mkdir(parents=True)
    figures = {"dac1_high_ua": 22.5 * (1 + gain), "dac1_low_ua": -2.5 * (1 + gain),
               "dac2_high_ua": 11.25 * (1 + gain), "dac2_low_ua": -1.25 * (1 + gain),
               "reference_ua": 10 * (1 + gain), "input1_ua": 6.0}
    text = lines if lines is not None else "".join(f"{name} = {value:.6f}\n"
                                                   for name, value in figures.items())
    (run / "command.log").write_text(text + "ones = 5\n")


def prepare(folder, gains=GAINS):
    for number, gain in enumerate(gains, start=1):
        write_sample(folder, number, gain)


def test_known_statistics(tmp_path):
    prepare(tmp_path)
    rows = dac_mismatch.collect(tmp_path, SAMPLES)
    result = dac_mismatch.statistics(rows, 6e-6)
    correction = (SAMPLES / (SAMPLES - 1)) ** 0.5
    span = result["dac1_span_ua"]
    assert span["mean"] == pytest.approx(25.0, rel=1e-6)
    assert span["sigma"] == pytest.approx(0.25 * correction, rel=1e-4)
    assert result["dac1_low_ua"]["sigma"] == pytest.approx(0.025 * correction, rel=1e-3)
    assert result["reference_ua"]["max"] == pytest.approx(10.1, rel=1e-6)
    # a larger span reads less light: 6 uA / 1.01 is 0.297 % of span low
    shift = result["shift_dac_pct"]
    assert shift["min"] == pytest.approx(100 * (6 / 1.01 - 6) / 20, rel=1e-3)
    assert shift["max"] == pytest.approx(100 * (6 / 0.99 - 6) / 20, rel=1e-3)
    assert result["shift_all_pct"]["sigma"] == pytest.approx(shift["sigma"], rel=1e-6)


def test_order_of_samples_does_not_matter(tmp_path):
    prepare(tmp_path / "forward")
    prepare(tmp_path / "reverse", GAINS[::-1])
    forward = dac_mismatch.statistics(dac_mismatch.collect(tmp_path / "forward", SAMPLES), 6e-6)
    reverse = dac_mismatch.statistics(dac_mismatch.collect(tmp_path / "reverse", SAMPLES), 6e-6)
    for name in forward:
        assert forward[name] == pytest.approx(reverse[name], rel=1e-9)


def test_draw_of_the_input_stage_counts(tmp_path):
    gains = [0.0] * SAMPLES
    for number, gain in enumerate(gains, start=1):
        write_sample(tmp_path, number, gain)
    first = tmp_path / "spec" / "dac_levels" / "tt_sample_1" / "command.log"
    first.write_text(first.read_text().replace("input1_ua = 6.000000", "input1_ua = 6.200000"))
    result = dac_mismatch.statistics(dac_mismatch.collect(tmp_path, SAMPLES), 6e-6)
    assert result["shift_dac_pct"]["sigma"] == pytest.approx(0, abs=1e-9)
    assert result["shift_all_pct"]["max"] == pytest.approx(100 * 0.2 * 29 / 30 / 20, rel=1e-3)


def test_table_and_report(tmp_path, monkeypatch, capsys):
    prepare(tmp_path / "runs")
    table = tmp_path / "levels.csv"
    monkeypatch.setattr(sys, "argv", ["dac_mismatch.py", str(tmp_path / "runs"),
                                      "--samples", str(SAMPLES), "--table", str(table)])
    assert dac_mismatch.main() == 0
    with open(table, newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [int(row["sample"]) for row in rows] == list(range(1, SAMPLES + 1))
    assert float(rows[0]["dac1_high_ua"]) == pytest.approx(22.725)
    out = capsys.readouterr().out
    assert "dac1_span_ua" in out
    # span alone: 3 sigma of 3.05 % times 6 uA over 20 uA
    assert "span alone, 3 sigma x iin / span: 0.915" in out


def test_missing_sample_fails(tmp_path, monkeypatch):
    prepare(tmp_path, GAINS[:-1])
    with pytest.raises(ValueError):
        dac_mismatch.collect(tmp_path, SAMPLES)
    monkeypatch.setattr(sys, "argv", ["dac_mismatch.py", str(tmp_path), "--samples", "30"])
    assert dac_mismatch.main() == 1


@pytest.mark.parametrize("lines", ["dac1_high_ua = 22.5\n",
                                   "".join(f"{name} = 1x\n" for name in dac_mismatch.FIGURES),
                                   "".join(f"{name} = nan\n" for name in dac_mismatch.FIGURES),
                                   "dac_levels.py: the deck failed\n"])
def test_garbled_sample_fails(tmp_path, lines):
    prepare(tmp_path, GAINS[1:])
    write_sample(tmp_path, SAMPLES, 0.0, lines=lines)
    with pytest.raises(ValueError):
        dac_mismatch.collect(tmp_path, SAMPLES)


def test_swapped_levels_fail(tmp_path):
    prepare(tmp_path, GAINS[1:])
    write_sample(tmp_path, SAMPLES, 0.0, lines="".join(
        f"{name} = {value}\n" for name, value in zip(dac_mismatch.FIGURES,
                                                     (-2.5, 22.5, 11.25, -1.25, 10, 6))))
    with pytest.raises(ValueError):
        dac_mismatch.statistics(dac_mismatch.collect(tmp_path, SAMPLES), 6e-6)
