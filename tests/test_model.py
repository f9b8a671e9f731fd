#==============================================================================
# test_model.py  Runs of the loop's model and its noise figure
#==============================================================================
import math
import sys

import numpy as np
import pytest

from conftest import ROOT, load_bench_script

# the scripts import their siblings in bench/
sys.path.insert(0, str(ROOT / "bench"))
loop_model = load_bench_script("loop_model")
model = load_bench_script("model")
sndr = load_bench_script("sndr")

IDEAL = {"input_reference": 0.0, "input1_current": 0.0, "input1_gain": 1.0,
         "input2_current": 0.0, "input2_gain": 0.5, "input_pole": 0.0,
         "dac1_high": 22.5e-6, "dac1_low": -2.5e-6, "dac2_high": 11.25e-6,
         "dac2_low": -1.25e-6, "offset1": 0.0, "offset2": 0.0, "leak1": 0.0, "leak2": 0.0,
         "settling1": 0.0, "settling2": 0.0, "copy_gain": 0.1574, "copy_offset": 0.0,
         "threshold_after_zero": 0.0, "threshold_after_one": 0.0, "noise1_phase1": 0.0,
         "noise1_phase2": 0.0, "noise2_phase1": 0.0, "noise2_phase2": 0.0,
         "reference_noise": 0.0, "reference_corner": 1e6}


def write_parameters(path, **changes):
    values = dict(IDEAL, **changes)
    path.write_text("".join(f"{name} {value!r}\n" for name, value in values.items()))
    return path


def decoded(bits):
    return 25e-6 * bits.mean() - 2.5e-6


#------------------------------------------------------------------------------
# Model runs
#------------------------------------------------------------------------------

@pytest.mark.parametrize("iin", [1e-6, 6e-6, 10e-6, 19e-6])
def test_ideal_loop_reads_its_input(tmp_path, iin):
    bits = loop_model.kept_outputs(None, iin, tmp_path)
    assert len(bits) == 256
    # the loop's start and end states are worth at most two outputs
    assert abs(decoded(bits) - iin) <= 2 * 25e-6 / 256


def test_parameter_file_of_the_ideal_loop_reads_alike(tmp_path):
    path = write_parameters(tmp_path / "ideal.txt")
    assert np.array_equal(loop_model.kept_outputs(path, 6e-6, tmp_path),
                          loop_model.kept_outputs(None, 6e-6, tmp_path))


@pytest.mark.parametrize("high, low", [(20e-6, 0.0), (25e-6, -5e-6)])
def test_dac_levels_set_the_balance(tmp_path, high, low):
    path = write_parameters(tmp_path / "levels.txt", dac1_high=high, dac1_low=low,
                            dac2_high=high / 2, dac2_low=low / 2)
    bits = loop_model.kept_outputs(path, 6e-6, tmp_path)
    assert bits.mean() == pytest.approx((6e-6 - low) / (high - low), abs=2 / 256)


@pytest.mark.parametrize("offset", [-1e-6, 1e-6])
def test_offset_moves_the_reading(tmp_path, offset):
    path = write_parameters(tmp_path / "offset.txt", offset1=offset)
    assert decoded(loop_model.kept_outputs(path, 6e-6, tmp_path)) == pytest.approx(
        6e-6 + offset, abs=2 * 25e-6 / 256)


def test_noise_repeats_with_its_seed(tmp_path):
    path = write_parameters(tmp_path / "noise.txt", noise1_phase1=2e-6, noise1_phase2=2e-6)
    runs = [loop_model.run(path, tmp_path, 6e-6, samples=1024, noise=True, seed=seed)
            for seed in (5, 5, 6)]
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])
    quiet = loop_model.run(path, tmp_path, 6e-6, samples=1024, noise=False)
    assert not np.array_equal(runs[0], quiet)


def test_ideal_model_meets_the_plans_sqnr(tmp_path):
    # the plan's 66 dB; a 1-bit loop's SQNR moves by about 2 dB with the
    # tone's phase against the start
    bits = loop_model.run(None, tmp_path, 10e-6, 5e-6, 41, 16384, 1024)
    assert sndr.sndr_db(bits, 41) == pytest.approx(66, abs=2.5)


def test_noise_lowers_the_sndr_as_expected(tmp_path):
    # 150 nA a sample in each phase of the first integrator is 26.5 nA in the
    # band against a 3.54 uA tone: 42.5 dB, well below the quantisation's 66 dB
    path = write_parameters(tmp_path / "noise.txt", noise1_phase1=150e-9, noise1_phase2=150e-9)
    bits = loop_model.run(path, tmp_path, 10e-6, 5e-6, 41, 16384, 1024, noise=True, seed=3)
    assert sndr.sndr_db(bits, 41) == pytest.approx(42.5, abs=1.0)


def test_unknown_parameter_fails(tmp_path):
    path = write_parameters(tmp_path / "bad.txt")
    path.write_text(path.read_text() + "dac3_high 1e-6\n")
    with pytest.raises(loop_model.ModelError):
        loop_model.kept_outputs(path, 6e-6, tmp_path)


def test_missing_parameter_fails(tmp_path):
    path = write_parameters(tmp_path / "short.txt")
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(loop_model.ModelError):
        loop_model.kept_outputs(path, 6e-6, tmp_path)


def test_garbled_parameter_fails(tmp_path):
    path = write_parameters(tmp_path / "garbled.txt")
    path.write_text(path.read_text().replace("leak1 0.0", "leak1 zero"))
    with pytest.raises(loop_model.ModelError):
        loop_model.kept_outputs(path, 6e-6, tmp_path)


#------------------------------------------------------------------------------
# Input-referred noise
#------------------------------------------------------------------------------

def test_input_noise_of_the_first_integrator():
    values = dict(IDEAL, noise1_phase1=80e-9, noise1_phase2=60e-9, copy_gain=0.16)
    total, first, second, reference = model.input_noise(values)
    assert first == pytest.approx(100e-9 / 8, rel=1e-9)
    assert second == 0.0
    assert reference == 0.0
    assert total == pytest.approx(12.5e-9, rel=1e-9)


def test_second_integrator_is_shaped():
    values = dict(IDEAL, noise2_phase1=100e-9, noise2_phase2=0.0, copy_gain=0.16)
    _, _, second, _ = model.input_noise(values)
    expected = 100e-9 / 8 * (math.pi / 64) / math.sqrt(3) / 0.16
    assert second == pytest.approx(expected, rel=1e-9)


def test_input_noise_refers_through_the_input_gain():
    values = dict(IDEAL, noise1_phase1=80e-9, noise1_phase2=60e-9, input1_gain=0.5)
    assert model.input_noise(values)[0] == pytest.approx(25e-9, rel=1e-9)


def test_reference_noise_scales_with_the_level():
    # 1 ppm/rtHz over 160 kHz at 10 uA is 4 nA; at 5 uA half of it
    values = dict(IDEAL, reference_noise=1e-6)
    band = 1 / (2 * 64 * 48.83e-9)
    expected = 1e-6 * 10e-6 * math.sqrt(band)
    assert model.input_noise(values, level=10e-6)[3] == pytest.approx(expected, rel=1e-9)
    assert model.input_noise(values, level=5e-6)[3] == pytest.approx(expected / 2, rel=1e-9)
    assert model.input_noise(values, level=10e-6)[0] == pytest.approx(expected, rel=1e-9)


def test_reference_noise_moves_the_code_only_with_noise_on(tmp_path):
    # a large slow gain error of the DAC moves a noisy run but not a quiet one
    path = write_parameters(tmp_path / "reference.txt", reference_noise=3e-4,
                            reference_corner=20e3)
    quiet = loop_model.run(path, tmp_path, 10e-6, samples=1024, noise=False)
    ideal = loop_model.run(None, tmp_path, 10e-6, samples=1024, noise=False)
    assert np.array_equal(quiet, ideal)
    noisy = [loop_model.run(path, tmp_path, 10e-6, samples=1024, noise=True, seed=seed)
             for seed in (1, 2)]
    assert not np.array_equal(noisy[0], noisy[1])
