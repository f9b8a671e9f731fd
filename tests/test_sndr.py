#==============================================================================
# test_sndr.py  In-band SNDR of a bitstream
#==============================================================================
import numpy as np
import pytest

from conftest import load_bench_script

sndr = load_bench_script("sndr")

SAMPLES = 16384
TONE_BIN = 41
EDGE = SAMPLES // 128                      # 160 kHz at 20.48 MHz
NOISE_BINS = (EDGE - 1) - 3                # bins 2 to EDGE less the tone's three


def flat_noise(count, sigma, seed):
    """White noise of exactly sigma rms: equal power in every bin, random phases."""
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, count // 2 + 1)
    spectrum = np.exp(1j * phases)
    spectrum[0] = spectrum[-1] = 0
    wave = np.fft.irfft(spectrum, count)
    return wave * sigma / wave.std()


def tone(amplitude, tone_bin=TONE_BIN, count=SAMPLES):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count + 0.3)


def expected_db(amplitude, sigma):
    # a bin of the white noise holds sigma^2 / (N/2 - 1) of its power
    noise = sigma ** 2 * NOISE_BINS / (SAMPLES / 2 - 1)
    return 10 * np.log10(amplitude ** 2 / 2 / noise)


def mean_sndr(amplitude, sigma, records=64, extra=None):
    """SNDR over records with the noise power averaged, since one Hann-weighted
    record scatters by a few tenths of a dB."""
    noise = []
    for seed in range(records):
        wave = tone(amplitude) + flat_noise(SAMPLES, sigma, seed)
        if extra is not None:
            wave = wave + extra
        noise.append(10 ** (-sndr.sndr_db(wave, TONE_BIN) / 10))
    return -10 * np.log10(np.mean(noise))


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude, sigma", [(0.5, 0.01), (0.25, 0.003)])
def test_tone_in_white_noise(amplitude, sigma):
    assert mean_sndr(amplitude, sigma) == pytest.approx(expected_db(amplitude, sigma), abs=0.1)


def test_half_tone_reads_6_db_less():
    assert mean_sndr(0.25, 0.01) - mean_sndr(0.5, 0.01) == pytest.approx(-6.02, abs=0.1)


def test_noise_beyond_the_band_is_left_out():
    # a tone just beyond 160 kHz and one far out, each as strong as the signal
    outside = tone(0.5, EDGE + 3) + tone(0.5, 4 * EDGE + 7)
    assert mean_sndr(0.5, 0.01, extra=outside) == pytest.approx(expected_db(0.5, 0.01), abs=0.1)


def test_harmonic_in_the_band_counts():
    # second harmonic 40 dB below the tone, no other noise
    wave = tone(0.5) + tone(0.005, 2 * TONE_BIN)
    assert sndr.sndr_db(wave, TONE_BIN) == pytest.approx(40.0, abs=0.01)


def ideal_loop(amplitude, count, lead=1024, c1=0.1574, c2=0.5, gain=0.85702 / 0.5):
    """Bits of the plan's ideal second-order loop and its quantisation error,
    taken against the quantiser gain at which the loop's NTF is the plan's."""
    drive = amplitude * np.sin(2 * np.pi * TONE_BIN * np.arange(count + lead) / count)
    x1 = x2 = 0.0
    bits = np.zeros(count + lead)
    error = np.zeros(count + lead)
    for n, u in enumerate(drive):
        v = 1.0 if x2 >= 0 else -1.0
        bits[n], error[n] = v, v - gain * x2
        x1, x2 = x1 + u - v, x2 + c1 * x1 + c2 * (u - v)
    return (bits[lead:] + 1) / 2, error[lead:]


@pytest.mark.parametrize("amplitude", [0.4, 0.1])
def test_ideal_loop_against_its_ntf(amplitude):
    """The noise in the band is the quantisation error's spectrum through the
    plan's NTF, (1 - z^-1)^2 / (1 - 1.14298 z^-1 + 0.41280 z^-2), summed
    over the band's bins; the signal is the tone's amplitude."""
    bits, error = ideal_loop(amplitude, SAMPLES)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(SAMPLES) / SAMPLES)
    spectrum = np.abs(np.fft.rfft(window * error)) ** 2
    z = np.exp(2j * np.pi * np.arange(2, EDGE + 1) / SAMPLES)
    ntf = (1 - 1 / z) ** 2 / (1 - 1.14298 / z + 0.41280 / z ** 2)
    band = np.abs(np.arange(2, EDGE + 1) - TONE_BIN) > 1
    noise = np.sum(spectrum[2:EDGE + 1][band] * np.abs(ntf[band]) ** 2)
    signal = 1.5 * (amplitude * SAMPLES / 4) ** 2          # a Hann-weighted coherent tone
    assert sndr.sndr_db(bits, TONE_BIN) == pytest.approx(10 * np.log10(signal / noise), abs=0.1)


def test_ideal_loop_at_minus_6_dbfs_reads_the_plans_figure():
    bits, _ = ideal_loop(0.4, SAMPLES)
    assert sndr.sndr_db(bits, TONE_BIN) == pytest.approx(66, abs=1.5)


def test_tone_outside_the_band_is_refused():
    with pytest.raises(ValueError):
        sndr.sndr_db(tone(0.5, EDGE + 5), EDGE + 5)


#------------------------------------------------------------------------------
# Bitstream files
#------------------------------------------------------------------------------

def write_bits(path, bits, count=None, end=True):
    text = "".join(str(int(b)) for b in bits)
    lines = [f"bits {len(bits) if count is None else count}"]
    lines += [text[i:i + 64] for i in range(0, len(text), 64)]
    if end:
        lines.append("end")
    path.write_text("\n".join(lines) + "\n")


def test_file_round_trip(tmp_path):
    bits, _ = ideal_loop(0.4, SAMPLES)
    write_bits(tmp_path / "bits.txt", bits)
    assert np.array_equal(sndr.read_bits(tmp_path / "bits.txt"), bits)


def test_truncated_file_is_refused(tmp_path, monkeypatch, capsys):
    bits, _ = ideal_loop(0.4, SAMPLES)
    write_bits(tmp_path / "bits.txt", bits[:SAMPLES - 100], count=SAMPLES, end=False)
    with pytest.raises(ValueError, match="truncated"):
        sndr.read_bits(tmp_path / "bits.txt")
    monkeypatch.setattr("sys.argv", ["sndr.py", str(tmp_path / "bits.txt"), "--bin", "41"])
    assert sndr.main() == 1
    assert "truncated" in capsys.readouterr().err


def test_short_count_is_refused(tmp_path):
    bits, _ = ideal_loop(0.4, SAMPLES)
    write_bits(tmp_path / "bits.txt", bits[:SAMPLES - 1], count=SAMPLES)
    with pytest.raises(ValueError, match="holds 16383 bits"):
        sndr.read_bits(tmp_path / "bits.txt")


def test_garbled_file_is_refused(tmp_path, monkeypatch, capsys):
    bits, _ = ideal_loop(0.4, SAMPLES)
    write_bits(tmp_path / "bits.txt", bits)
    lines = (tmp_path / "bits.txt").read_text().splitlines()
    lines[5] = lines[5][:10] + "2" + lines[5][11:]
    (tmp_path / "bits.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="garbled"):
        sndr.read_bits(tmp_path / "bits.txt")
    monkeypatch.setattr("sys.argv", ["sndr.py", str(tmp_path / "bits.txt"), "--bin", "41"])
    assert sndr.main() == 1
    assert "garbled" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["sndr.py", str(tmp_path / "none.txt"), "--bin", "41"])
    assert sndr.main() == 1


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    bits, _ = ideal_loop(0.4, SAMPLES)
    write_bits(tmp_path / "bits.txt", bits)
    monkeypatch.setattr("sys.argv", ["sndr.py", str(tmp_path / "bits.txt"), "--bin", "41"])
    assert sndr.main() == 0
    line = capsys.readouterr().out.strip()
    assert line.startswith("sndr_db = ")
    assert float(line.split(" = ")[1]) == pytest.approx(sndr.sndr_db(bits, TONE_BIN), abs=1e-3)
