#==============================================================================
# test_plots.py  Data reading of the datasheet's plot scripts
#==============================================================================
import importlib.util
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "doc" / "plots"))

import figure  # noqa: E402
import sndr  # noqa: E402


def load_plot_script(name):
    spec = importlib.util.spec_from_file_location(f"plot_{name}", ROOT / "doc" / "plots" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


spectrum = load_plot_script("spectrum")
wakeup = load_plot_script("wakeup")
step_plot = load_plot_script("int1_step")

SAMPLES = 16384
TONE_BIN = 41
RUSAGE = "Total analysis time (seconds) = 1.5\n"


def run_folder(base, bench, corner):
    path = base / "spec" / bench / corner
    path.mkdir(parents=True)
    return path


#------------------------------------------------------------------------------
# Run folders
#------------------------------------------------------------------------------
def test_corners_in_datasheet_order(tmp_path):
    for corner in ("ff_hot", "tt", "ss_cold"):
        run_folder(tmp_path, "bias_startup", corner)
    assert figure.corners(tmp_path, "bias_startup") == ["tt", "ss_cold", "ff_hot"]


def test_no_runs_fail(tmp_path):
    with pytest.raises(figure.PlotError):
        figure.corners(tmp_path, "bias_startup")
    with pytest.raises(figure.PlotError):
        figure.run_dir(tmp_path, "wakeup", "tt")


def test_deck_run_needs_figures_and_rusage(tmp_path):
    path = run_folder(tmp_path, "wakeup", "tt")
    (path / "run.log").write_text("ready_us = 2.39297\n" + RUSAGE)
    _, printed = figure.deck_run(tmp_path, "wakeup", "tt", ["ready_us"])
    assert printed["ready_us"] == pytest.approx(2.39297)
    with pytest.raises(figure.PlotError, match="reset_edges"):
        figure.deck_run(tmp_path, "wakeup", "tt", ["reset_edges"])
    (path / "run.log").write_text("ready_us = 2.39297\n")
    with pytest.raises(figure.PlotError, match="rusage"):
        figure.deck_run(tmp_path, "wakeup", "tt", ["ready_us"])


def test_failed_run_refused(tmp_path):
    path = run_folder(tmp_path, "wakeup", "tt")
    (path / "run.log").write_text("ready_us = 2.39297\nError: timestep too small\n" + RUSAGE)
    with pytest.raises(figure.PlotError, match="failed"):
        figure.deck_run(tmp_path, "wakeup", "tt", ["ready_us"])


#------------------------------------------------------------------------------
# Spectrum
#------------------------------------------------------------------------------
def sine(amplitude, tone_bin=TONE_BIN, count=SAMPLES):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)


def test_tone_level_in_dbfs():
    # a sine over the whole span is 0.8 of the DAC's range in bit units
    frequency, level = spectrum.spectrum_dbfs(sine(0.8))
    index = np.searchsorted(frequency, TONE_BIN * 20.48e6 / SAMPLES)
    assert frequency[index] == pytest.approx(51.25e3)
    assert level[index] == pytest.approx(0.0, abs=0.01)
    _, level = spectrum.spectrum_dbfs(sine(0.4))
    assert level[index] == pytest.approx(-6.02, abs=0.01)
    assert np.argmax(level) == index


def test_bits_taken_as_plus_and_minus_one():
    levels = np.where(sine(0.4) + 0.3 * np.cos(np.arange(SAMPLES)) > 0, 1.0, -1.0)
    _, from_levels = spectrum.spectrum_dbfs(levels)
    _, from_bits = spectrum.spectrum_dbfs((levels + 1) / 2)
    assert np.allclose(from_levels, from_bits)


def modulated(amplitude, seed=0):
    """A first-order modulator's bits for a tone, with a little dither."""
    generator = np.random.default_rng(seed)
    target = sine(amplitude) + 1e-3 * generator.standard_normal(SAMPLES)
    bits = np.zeros(SAMPLES, dtype=np.uint8)
    state = 0.0
    for index, value in enumerate(target):
        bits[index] = state >= 0
        state += value - (2.0 * bits[index] - 1)
    return bits


def write_bits(path, bits):
    body = "".join(map(str, bits))
    lines = [body[start:start + 64] for start in range(0, len(body), 64)]
    path.write_text("\n".join([f"bits {len(bits)}"] + lines + ["end"]) + "\n")


def model_folder(base, noisy_offset_db=0.0, quiet_lines=True):
    path = run_folder(base, "model", "ff_hot")
    noisy, quiet = modulated(0.4, 1), modulated(0.4, 2)
    write_bits(path / "model_tone.txt", noisy)
    if quiet_lines:
        write_bits(path / "model_tone_quiet.txt", quiet)
    printed = {"sndr_db": sndr.sndr_db(noisy, TONE_BIN) + noisy_offset_db,
               "sndr_quiet_db": sndr.sndr_db(quiet, TONE_BIN),
               "dac1_high_ua": 26.748, "dac1_low_ua": -2.9694}
    (path / "command.log").write_text("".join(f"{name} = {value:.3f}\n"
                                              for name, value in printed.items()))
    return path


def test_model_run_read(tmp_path):
    model_folder(tmp_path)
    noisy, quiet, printed = spectrum.read_run(tmp_path, "ff_hot")
    assert len(noisy) == len(quiet) == SAMPLES
    assert printed["dac1_high_ua"] == pytest.approx(26.748)


def test_model_run_with_another_sndr_refused(tmp_path):
    model_folder(tmp_path, noisy_offset_db=1.0)
    with pytest.raises(figure.PlotError, match="printed"):
        spectrum.read_run(tmp_path, "ff_hot")


def test_model_run_missing_or_truncated_refused(tmp_path):
    path = model_folder(tmp_path, quiet_lines=False)
    with pytest.raises(figure.PlotError):
        spectrum.read_run(tmp_path, "ff_hot")
    text = (path / "model_tone.txt").read_text()
    write_bits(path / "model_tone_quiet.txt", modulated(0.4, 2))
    (path / "model_tone.txt").write_text(text.replace("end\n", ""))
    with pytest.raises(figure.PlotError, match="truncated"):
        spectrum.read_run(tmp_path, "ff_hot")


def test_model_run_without_figures_refused(tmp_path):
    path = model_folder(tmp_path)
    (path / "command.log").write_text("model.py: the model run failed\n")
    with pytest.raises(figure.PlotError, match="sndr_db"):
        spectrum.read_run(tmp_path, "ff_hot")


#------------------------------------------------------------------------------
# Wake-up
#------------------------------------------------------------------------------
def write_waves(path, time, *waves):
    columns = []
    for wave in waves:
        columns += [time, wave]
    np.savetxt(path, np.column_stack(columns))


def bias_folder(base, slow, fast, release=1e-6):
    """Five outputs rising to 10 uA from release, three with time constant
    slow and two with fast."""
    path = run_folder(base, "bias_startup", "tt")
    time = np.linspace(0, 5e-6, 5001)
    since = np.clip(time - release, 0, None)
    rise = [10e-6 * (1 - np.exp(-since / tau)) for tau in (slow, slow, slow, fast, fast)]
    write_waves(path / "bias_startup_out.txt", time, *rise)
    (path / "bias_startup_release.txt").write_text(f"{release}\n")
    return path


@pytest.mark.parametrize("slow, fast", [(0.3e-6, 0.05e-6), (0.05e-6, 0.3e-6)])
def test_bias_error_is_the_worst_output(tmp_path, slow, fast):
    time, currents, final = wakeup.bias_run(bias_folder(tmp_path, slow, fast))
    assert final == pytest.approx(np.full(5, 10e-6), rel=1e-4)
    error = np.interp(1.5e-6, time, wakeup.worst_error_pct(currents, final))
    assert error == pytest.approx(100 * np.exp(-1.5e-6 / 0.3e-6), rel=0.02)


def test_bias_time_counts_from_release(tmp_path):
    time, currents, _ = wakeup.bias_run(bias_folder(tmp_path, 0.3e-6, 0.3e-6, release=2e-6))
    assert np.interp(0.3e-6, time, currents[:, 0]) == pytest.approx(10e-6 * (1 - np.exp(-1)),
                                                                    rel=0.01)


def test_bias_run_garbled_or_without_release_refused(tmp_path):
    path = bias_folder(tmp_path, 0.3e-6, 0.05e-6)
    (path / "bias_startup_release.txt").unlink()
    with pytest.raises(figure.PlotError, match="release"):
        wakeup.bias_run(path)
    (path / "bias_startup_release.txt").write_text("1e-6\n")
    data = np.loadtxt(path / "bias_startup_out.txt")
    np.savetxt(path / "bias_startup_out.txt", data[:, :8])
    with pytest.raises(figure.PlotError, match="5 waves"):
        wakeup.bias_run(path)


def test_bias_time_columns_must_agree(tmp_path):
    path = bias_folder(tmp_path, 0.3e-6, 0.05e-6)
    data = np.loadtxt(path / "bias_startup_out.txt")
    data[10, 2] += 1e-9
    np.savetxt(path / "bias_startup_out.txt", data)
    with pytest.raises(figure.PlotError, match="time columns"):
        wakeup.bias_run(path)


def logic_waves(path, release=97.76e-9, cleared=1.6606e-6, ready=2.4907e-6, swing=1.2):
    time = np.linspace(0, 3.2e-6, 32001)
    pd = swing * (time < release)
    reset = swing * ((time > 48.8e-9) & (time < cleared))
    ready_wave = swing * (time > ready)
    write_waves(path / "wakeup_out.txt", time, pd, reset, ready_wave)


def test_logic_edges_after_release(tmp_path):
    logic_waves(tmp_path)
    _, waves, cleared, ready = wakeup.logic_run(tmp_path)
    assert cleared == pytest.approx(1.6606e-6 - 97.76e-9, abs=0.2e-9)
    assert ready == pytest.approx(2.4907e-6 - 97.76e-9, abs=0.2e-9)
    assert waves.max() == pytest.approx(1.0)


def test_logic_without_ready_or_pd_refused(tmp_path):
    logic_waves(tmp_path, ready=4e-6)
    with pytest.raises(figure.PlotError, match="never switches"):
        wakeup.logic_run(tmp_path)
    logic_waves(tmp_path, release=4e-6)
    with pytest.raises(figure.PlotError, match="pd does not switch"):
        wakeup.logic_run(tmp_path)


#------------------------------------------------------------------------------
# First integrator's step
#------------------------------------------------------------------------------
TIMING = (48.83e-9, 23.4e-9, 1e-9, 10e-9, 3)


def step_folder(base, view, timing=TIMING, stop=300e-9, columns=2):
    path = run_folder(base / view, "int1_step", "tt")
    (path / "run.log").write_text(RUSAGE)
    np.savetxt(path / "int1_step_timing.txt", timing)
    time = np.linspace(0, stop, 1501)
    current = np.where(time > 160e-9, 7.1e-6, 11.0e-6)
    data = np.column_stack([time, current] + [current] * (columns - 2))
    np.savetxt(path / "int1_step_up_normal.txt", data)
    return base / view


def test_step_window_in_cycles(tmp_path):
    path = step_folder(tmp_path, "e") / "spec" / "int1_step" / "tt"
    time, current = step_plot.window(*step_plot.read_copy(path, "up_normal"), TIMING, (2, 5))
    assert time[0] == pytest.approx(0, abs=0.3)
    assert time[-1] == pytest.approx(3 * 48.83, abs=0.3)
    edge = time[np.argmax(current < 9e-6)]
    assert edge == pytest.approx(160 - (10 + 2 * 48.83), abs=0.3)


def test_step_views_read(tmp_path):
    folders = (step_folder(tmp_path, "s"), step_folder(tmp_path, "e"))
    views = step_plot.read_views(folders, "tt", ["up_normal"], (2.0, 5.5))
    assert set(views) == {"schematic", "extracted"}


def test_step_run_short_garbled_or_missing_refused(tmp_path):
    path = step_folder(tmp_path, "a", stop=200e-9) / "spec" / "int1_step" / "tt"
    with pytest.raises(figure.PlotError, match="window"):
        step_plot.window(*step_plot.read_copy(path, "up_normal"), TIMING, (2.0, 5.5))
    path = step_folder(tmp_path, "b", columns=3) / "spec" / "int1_step" / "tt"
    with pytest.raises(figure.PlotError, match="expected"):
        step_plot.read_copy(path, "up_normal")
    with pytest.raises(figure.PlotError):
        step_plot.read_copy(path, "up_long")


def test_step_default_window_around_the_step(tmp_path):
    assert step_plot.default_window(step_folder(tmp_path, "s"), "tt") == (2.0, 3.98)


def test_step_old_timing_refused(tmp_path):
    path = step_folder(tmp_path, "o", timing=TIMING[:4]) / "spec" / "int1_step" / "tt"
    with pytest.raises(figure.PlotError, match="step's cycle"):
        step_plot.read_timing(path)


def test_step_views_with_other_timing_refused(tmp_path):
    other = (48.83e-9, 23.4e-9, 1e-9, 20e-9, 3)
    folders = (step_folder(tmp_path, "s"), step_folder(tmp_path, "e", timing=other))
    with pytest.raises(figure.PlotError, match="timing"):
        step_plot.read_views(folders, "tt", ["up_normal"], (2.0, 5.5))
