#==============================================================================
# test_characterise.py  Model parameters from the characterisation decks
#==============================================================================
import math
import sys

import numpy as np
import pytest

from conftest import ROOT, load_bench_script, staircase

# the script imports its siblings in bench/
sys.path.insert(0, str(ROOT / "bench"))
characterise = load_bench_script("characterise")

PERIOD, PHASE, GAP, FIRST_EDGE = 48.83e-9, 23.4e-9, 1e-9, 10e-9
CLOCK = 1 / PERIOD
BAND = characterise.BAND
FREQUENCY = np.logspace(3, 11, 161)


#------------------------------------------------------------------------------
# Folding of a spectrum into the band
#------------------------------------------------------------------------------

def multiples_below(limit):
    return int((limit - BAND) / CLOCK)


def test_white_noise_folds_one_part_in_the_ratio():
    density = np.full_like(FREQUENCY, 1e-22)
    expected = 1e-22 * (BAND - 1e3) + 1e-22 * 2 * BAND * multiples_below(1e11)
    assert characterise.folded_power(FREQUENCY, density, False) == pytest.approx(expected, rel=1e-6)
    # the same as the whole power over the oversampling ratio
    assert expected == pytest.approx(1e-22 * 1e11 / characterise.OSR, rel=1e-3)


def test_noise_between_the_band_and_half_the_clock_stays_out():
    density = np.where((FREQUENCY > 1e6) & (FREQUENCY < 5e6), 1e-20, 0.0)
    assert characterise.folded_power(FREQUENCY, density, False) == 0.0


def test_noise_at_the_clock_folds_with_the_bands_two_sides():
    density = np.where((FREQUENCY > 15e6) & (FREQUENCY < 25e6), 1e-20, 0.0)
    assert characterise.folded_power(FREQUENCY, density, False) == pytest.approx(
        1e-20 * 2 * BAND, rel=1e-6)


def test_paired_noise_cancels_in_the_band_and_doubles_at_odd_multiples():
    low = np.where(FREQUENCY < 1e5, 1e-18, 0.0)
    assert characterise.folded_power(FREQUENCY, low, True) < 1e-3 * characterise.folded_power(
        FREQUENCY, low, False)
    # at the clock the two samples half a period apart are opposite
    first = np.where((FREQUENCY > 15e6) & (FREQUENCY < 25e6), 1e-20, 0.0)
    assert characterise.folded_power(FREQUENCY, first, True) == pytest.approx(
        2 * 1e-20 * 2 * BAND, rel=1e-6)
    # at twice the clock they are equal and cancel
    second = np.where((FREQUENCY > 35e6) & (FREQUENCY < 45e6), 1e-20, 0.0)
    assert characterise.folded_power(FREQUENCY, second, True) == 0.0


@pytest.mark.parametrize("first, second", [(2e-9, 2.5e-9), (2.5e-9, 2e-9)])
def test_settling_is_the_slower_copiers(first, second):
    assert characterise.settling_error(first, second) == pytest.approx(
        math.exp(-characterise.SETTLE_TIME / 2.5e-9), rel=1e-9)


def test_settling_without_delay_is_refused():
    with pytest.raises(ValueError):
        characterise.settling_error(2e-9, -1e-12)


def test_delay_of_a_pole():
    tau, frequency = 3e-9, 1e5
    value = 1 / (1 + 2j * np.pi * frequency * tau)
    assert characterise.delay(frequency, value) == pytest.approx(tau, rel=1e-6)


#------------------------------------------------------------------------------
# Raw files and the netlist
#------------------------------------------------------------------------------

def write_raw(path, devices, points=5, truncate=False):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    for device, components in devices.items():
        names.append(f"onoise_{device}")
        names += [f"onoise_{device}_{component}" for component in components]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [1e3 * 10 ** point] + [1e-9 * (index + 1) for index in range(len(names) - 1)]
        lines.append(f" {point}\t{values[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in values[1:]]
    text = "\n".join(lines) + "\n"
    if truncate:
        text = text[:-30]
    path.write_text(text)
    return names


def test_raw_file_gives_device_totals(tmp_path):
    names = write_raw(tmp_path / "noise.raw", {
        "n.xint1.x48.nsg13_hv_nmos": ["idid", "flicker"],
        "n.xin.xrab.nr1": ["body thermal noise", "body 1/f noise"]})
    frequency, devices = characterise.read_raw(tmp_path / "noise.raw")
    assert frequency == pytest.approx([1e3, 1e4, 1e5, 1e6, 1e7])
    assert sorted(devices) == ["n.xin.xrab.nr1", "n.xint1.x48.nsg13_hv_nmos"]
    index = names.index("onoise_n.xin.xrab.nr1")
    assert devices["n.xin.xrab.nr1"] == pytest.approx(np.full(5, 1e-9 * index))


def test_truncated_raw_file_is_refused(tmp_path):
    write_raw(tmp_path / "noise.raw", {"n.xin.xrab.nr1": ["thermal"]}, truncate=True)
    with pytest.raises(ValueError, match="truncated"):
        characterise.read_raw(tmp_path / "noise.raw")


NETLIST = """* cells
.subckt integrator1 vdda vss phi1 phi2 rst_a pd_a in out1 dump ib
X48 x ga vss vss sg13_hv_nmos w=1u l=2u
X53 vss ga x vss sg13_hv_nmos w=1u l=2u
X52 x gb vss vss sg13_hv_nmos
+ w=1u l=2u
X70 out1 gb vss vss sg13_hv_nmos w=0.63u l=2u
X14 gb sb y vss sg13_hv_nmos w=1.2u l=0.45u
.ends
.subckt integrator2 vdda vss phi1 phi2 rst_a pd_a in out2 dump ib
xma    x    ga   vss  vss  sg13_hv_nmos w=2u l=2u      ; memory a
xmb    x    gb   vss  vss  sg13_hv_nmos w=2u l=2u
xmc    out2 ga   vss  vss  sg13_hv_nmos w=1u l=2u
.ends
"""


def test_memory_transistors_by_their_gates(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    gates = characterise.memory_gates(tmp_path / "cells.spice")
    assert gates == {("integrator1", "x48"): "ga", ("integrator1", "x53"): "ga",
                     ("integrator1", "x52"): "gb", ("integrator2", "xma"): "ga",
                     ("integrator2", "xmb"): "gb"}


def test_netlist_without_memories_is_refused(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.replace("X52 x gb", "X52 out1 gb"))
    with pytest.raises(ValueError, match="integrator1"):
        characterise.memory_gates(tmp_path / "cells.spice")


def test_groups():
    gates = {("integrator1", "x48"): "ga", ("integrator1", "x52"): "gb"}
    group = characterise.group
    assert group("n.xint1.x48.nsg13_hv_nmos", "xint1", "ga", gates) == ("sampling", True)
    assert group("n.xint1.x48.nsg13_hv_nmos", "xint1", "gb", gates) == ("holding", True)
    assert group("n.xint1.x52.nsg13_hv_nmos", "xint1", "gb", gates) == ("sampling", True)
    assert group("n.xint1.x10.nsg13_hv_pmos", "xint1", "ga", gates) == ("sources", True)
    assert group("n.xint1.x10.nsg13_hv_pmos", "xint2", "ga", gates) == ("other", False)
    assert group("n.xbias.xrc.nr1", "xint1", "ga", gates) == ("bias", True)
    assert group("n.xdac.xp1_0.nsg13_hv_pmos", "xint1", "ga", gates) == ("dac", False)
    assert group("n.xin.xnab.nsg13_hv_nmos", "xint1", "ga", gates) == ("input", False)
    assert group("d.xpd.dj", "xint1", "ga", gates) == (None, False)


def test_ac_file_needs_one_point(tmp_path):
    np.savetxt(tmp_path / "ac.txt", [[1e5, 5000.0, -6.0, 1e5, 3.0, -2.0]])
    frequency, first, second = characterise.read_ac(tmp_path / "ac.txt")
    assert (frequency, first, second) == (1e5, 5000 - 6j, 3 - 2j)
    np.savetxt(tmp_path / "ac.txt", [[1e5, 5000.0, -6.0, 1e5, 3.0, -2.0]] * 2)
    with pytest.raises(ValueError):
        characterise.read_ac(tmp_path / "ac.txt")


#------------------------------------------------------------------------------
# Loop deck: a discrete loop with known terms
#------------------------------------------------------------------------------

KNOWN = dict(iin1=5.99e-6, iin2=2.997e-6, high1=22.4e-6, low1=-2.52e-6, high2=11.23e-6,
             low2=-1.26e-6, offset1=-30e-9, offset2=12e-9, leak1=0.003, leak2=-0.002,
             copy_gain=0.163, copy_offset=0.6e-6, gain2=0.495, reset2=-0.33e-6,
             threshold=0.2e-6)


def loop_waves(cycles=43, **changes):
    """Waves of the loop deck from a discrete loop: the currents hold their
    cycle's value through each cycle, out1 reads the first state held in
    phi1 and out2 the second state sampled in that cycle."""
    k = dict(KNOWN, **changes)
    first = characterise.FIRST
    x1 = x2 = 0.0
    bit = 0
    rows = []
    for n in range(cycles):
        dac1 = k["high1"] if bit else k["low1"]
        dac2 = k["high2"] if bit else k["low2"]
        out1 = -k["copy_offset"] - k["copy_gain"] * x1
        if n >= first:
            input1 = k["iin1"] - dac1
            input2 = k["iin2"] - dac2 + k["copy_gain"] * x1 + k["copy_offset"]
            x1_next = x1 + input1 + k["offset1"] - k["leak1"] * x1
            x2 = x2 + input2 + k["offset2"] - k["leak2"] * x2
            x1 = x1_next
        out2 = k["reset2"] + k["gain2"] * x2
        rows.append((-k["iin1"], -k["iin2"], dac1, dac2, out1, out2, 3.3 * bit))
        if n >= first - 1:
            bit = int(out2 > k["threshold"])
    rows = np.array(rows)
    columns = []
    for index in range(rows.shape[1]):
        time, wave = staircase(PERIOD, FIRST_EDGE, rows[:, index], 0.0, points=200)
        columns += [time, wave]
    return np.column_stack(columns)


def test_loop_terms_are_recovered():
    table = characterise.cycle_table(loop_waves(), (PERIOD, PHASE, GAP, FIRST_EDGE), 3.3)
    result = characterise.loop_parameters(table)
    k = KNOWN
    for name, value in (("dac1_high", k["high1"]), ("dac1_low", k["low1"]),
                        ("dac2_high", k["high2"]), ("dac2_low", k["low2"]),
                        ("input1_current", k["iin1"]), ("input2_current", k["iin2"]),
                        ("copy_offset", k["copy_offset"]), ("comparator_offset", k["reset2"])):
        assert result[name] == pytest.approx(value, abs=1e-11), name
    assert result["copy_gain"] == pytest.approx(k["copy_gain"], rel=1e-6)
    assert result["comparator_gain"] == pytest.approx(k["gain2"], rel=1e-6)
    assert result["leak1"] == pytest.approx(k["leak1"], abs=1e-6)
    assert result["leak2"] == pytest.approx(k["leak2"], abs=1e-6)
    assert result["offset1"] == pytest.approx(k["offset1"], abs=0.1e-9)
    assert result["offset2"] == pytest.approx(k["offset2"], abs=0.1e-9)


@pytest.mark.parametrize("offset", [-60e-9, 40e-9])
def test_offset_sign_and_size(offset):
    table = characterise.cycle_table(loop_waves(offset1=offset), (PERIOD, PHASE, GAP, FIRST_EDGE), 3.3)
    assert characterise.loop_parameters(table)["offset1"] == pytest.approx(offset, abs=0.1e-9)


def test_held_bit_is_refused():
    waves = loop_waves()
    waves[:, 13] = 0.0
    with pytest.raises(ValueError, match="never changed"):
        characterise.loop_parameters(characterise.cycle_table(waves, (PERIOD, PHASE, GAP, FIRST_EDGE), 3.3))


def test_short_run_is_refused():
    with pytest.raises(ValueError, match="too few"):
        characterise.cycle_table(loop_waves(cycles=15), (PERIOD, PHASE, GAP, FIRST_EDGE), 3.3)


def test_stretch_needs_a_repeated_context():
    bits = np.array([0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 0, 1])
    n1, n2 = characterise.stretch(bits, 2)
    assert (n2 - n1) % 5 == 0 and n2 - n1 >= 15
    assert np.array_equal(bits[n1 - 3:n1 + 2], bits[n2 - 3:n2 + 2])
    with pytest.raises(ValueError):
        characterise.stretch(np.r_[np.zeros(12, int), np.ones(12, int)], 2)


def test_reference_spectrum_of_a_one_pole_density():
    # 2 pA/rtHz up to a 1 MHz pole: that level in the band, the corner at 1 MHz
    frequency = np.logspace(3, 9, 601)
    density = 2e-12 / np.sqrt(1 + (frequency / 1e6) ** 2)
    level, corner = characterise.reference_spectrum(frequency, density)
    assert level == pytest.approx(2e-12, rel=0.01)
    assert corner == pytest.approx(1e6, rel=0.03)
    lower, lower_corner = characterise.reference_spectrum(frequency, density / 2)
    assert lower == pytest.approx(1e-12, rel=0.01) and lower_corner == corner


def test_reference_spectrum_without_a_corner_fails():
    frequency = np.logspace(3, 9, 601)
    with pytest.raises(ValueError):
        characterise.reference_spectrum(frequency, np.full_like(frequency, 1e-12))
    with pytest.raises(ValueError):
        characterise.reference_spectrum(frequency[frequency > 1e6], np.full(1, 1e-12))
