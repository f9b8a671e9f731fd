#==============================================================================
# test_dac_levels.py  DAC levels read from the loop run
#==============================================================================
import sys

import numpy as np
import pytest

from conftest import ROOT, staircase, write_columns, load_bench_script

# the script imports its siblings in bench/
sys.path.insert(0, str(ROOT / "bench"))
dac_levels = load_bench_script("dac_levels")

PERIOD, PHASE, GAP, FIRST = 48.83e-9, 23.4e-9, 1e-9, 10e-9
BITS = np.array([0, 0, 0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 0, 0, 1, 0, 0, 1])


def prepare(folder, bits=BITS, high=22.5e-6, low=-2.4e-6):
    """A run whose DAC and bit switch 5 ns before each phi1."""
    dac1 = np.where(bits, high, low)
    time, wave1 = staircase(PERIOD, FIRST, dac1, -5e-9)
    _, wave2 = staircase(PERIOD, FIRST, dac1 / 2, -5e-9)
    _, bit = staircase(PERIOD, FIRST, 3.3 * bits, -5e-9)
    inputs = np.full(len(time), -6.1e-6)
    reference = np.full(len(time), 10.2e-6)
    write_columns(folder / "dac_levels.txt", time, inputs, wave1, wave2, reference, bit)
    np.savetxt(folder / "dac_levels_timing.txt", [[PERIOD, PHASE, GAP, FIRST]])


def read_levels(folder):
    data, timing = dac_levels.read_run(folder)
    return dac_levels.levels(dac_levels.cycle_currents(data, timing, 3.3))


def test_known_levels(run_folder):
    prepare(run_folder)
    result = read_levels(run_folder)
    assert result["dac1_high"] == pytest.approx(22.5e-6, rel=1e-6)
    assert result["dac1_low"] == pytest.approx(-2.4e-6, rel=1e-6)
    assert result["dac2_high"] == pytest.approx(11.25e-6, rel=1e-6)
    assert result["dac2_low"] == pytest.approx(-1.2e-6, rel=1e-6)
    assert result["reference"] == pytest.approx(10.2e-6, rel=1e-6)
    assert result["input1"] == pytest.approx(6.1e-6, rel=1e-6)
    # cycles 0 to 2 are reset and left out
    assert (result["ones"], result["zeros"]) == (6, 10)


def test_levels_follow_the_bit(run_folder):
    prepare(run_folder, high=-2.4e-6, low=22.5e-6)
    result = read_levels(run_folder)
    assert result["dac1_high"] == pytest.approx(-2.4e-6, rel=1e-6)
    assert result["dac1_low"] == pytest.approx(22.5e-6, rel=1e-6)


def test_one_level_only_fails(run_folder):
    bits = BITS.copy()
    bits[3:] = 0
    bits[5] = 1
    prepare(run_folder, bits=bits)
    with pytest.raises(ValueError):
        read_levels(run_folder)


def test_garbled_run_fails(run_folder):
    prepare(run_folder)
    (run_folder / "dac_levels.txt").write_text("0 1 2 3\n1 2 3 4\n")
    with pytest.raises(ValueError):
        read_levels(run_folder)


def test_missing_run_fails(run_folder):
    prepare(run_folder)
    (run_folder / "dac_levels_timing.txt").unlink()
    with pytest.raises(OSError):
        read_levels(run_folder)


def test_klu_reruns_a_stopped_draw(run_folder, monkeypatch):
    decks = []

    def simulate(deck, name, params, folder):
        decks.append((name, deck))
        if len(decks) == 1:
            raise dac_levels.spice.SimulationError("timestep too small")
        return {}

    monkeypatch.setattr(dac_levels.spice, "simulate", simulate)
    assert dac_levels.run_deck({"iin": 6e-6}, run_folder) == 1
    assert [name for name, _ in decks] == ["dac_levels", "dac_levels_klu"]
    assert ".option klu noopiter" not in decks[0][1]
    assert ".option klu noopiter" in decks[1][1]


def test_draw_that_stops_twice_fails(run_folder, monkeypatch):
    def simulate(deck, name, params, folder):
        raise dac_levels.spice.SimulationError("timestep too small")

    monkeypatch.setattr(dac_levels.spice, "simulate", simulate)
    with pytest.raises(dac_levels.spice.SimulationError):
        dac_levels.run_deck({"iin": 6e-6}, run_folder)
