import numpy as np
import pytest

from measure import spectrum
from measure.waveform import MeasureError

POINTS = 2 ** 16
SAMPLE = np.arange(POINTS)
IN_BAND = (153 - 3 + 1) / (POINTS // 2)


def tone(bins, amplitude=0.6, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bins * SAMPLE / POINTS + phase)


def write_record(path, values):
    path.write_text("\n".join(f"{value:.12g}" for value in values) + "\n")
    return str(path)


def test_coherent_tone_is_clean():
    sndr, level = spectrum.sndr_db(tone(15))
    assert sndr > 110
    assert level == pytest.approx(20 * np.log10(0.6 * 0.3 / 0.2), abs=0.01)


def test_level_of_a_minus_one_dbfs_tone():
    amplitude = 0.2 / 0.3 * 10 ** (-1 / 20)
    assert spectrum.sndr_db(tone(15, amplitude))[1] == pytest.approx(-1, abs=0.01)


def test_third_harmonic_at_minus_80_dbc():
    record = tone(15) + tone(45, 0.6e-4, 1.0)
    assert spectrum.sndr_db(record)[0] == pytest.approx(80, abs=1)


def test_tone_off_its_bin_reads_lower():
    # 58.6000 Hz sits 0.0016 bins off; its leakage beyond the 3 neighbours reads near 89 dB
    sndr = spectrum.sndr_db(tone(58.6 * POINTS / 256e3))[0]
    assert 85 < sndr < 92


def test_white_noise_reads_its_in_band_rms():
    # a single record scatters by about 10 % over 151 correlated bins, so average ten
    sigma = 0.01
    powers = [spectrum.noise_uvrms(np.random.default_rng(seed).normal(0, sigma, POINTS)) ** 2
              for seed in range(10)]
    expected = 0.3 * sigma * np.sqrt(IN_BAND) * 1e6
    assert np.sqrt(np.mean(powers)) == pytest.approx(expected, rel=0.04)


def test_bitstream_of_zeros_and_ones_is_scaled_by_vr(tmp_path, capsys):
    bits = (np.random.default_rng(3).random(POINTS) > 0.5).astype(int)
    path = write_record(tmp_path / "bits.txt", bits)
    assert spectrum.main([path, "--noise", "--vr", "0.3"]) == 0
    printed = float(capsys.readouterr().out.split("=")[1])
    assert printed == pytest.approx(spectrum.noise_uvrms(2.0 * bits - 1), rel=1e-6)
    assert printed == pytest.approx(0.3 * np.sqrt(IN_BAND) * 1e6, rel=0.15)


def test_command_line_prints_both_figures(tmp_path, capsys):
    path = write_record(tmp_path / "tone.txt", tone(15) + tone(45, 0.6e-4, 1.0))
    assert spectrum.main([path, "--fs", "256000", "--tone-bin", "15", "--band-hz", "600"]) == 0
    out = capsys.readouterr().out
    assert "sndr_db = 80.00" in out and "signal_dbfs = " in out


def test_bad_records_fail(tmp_path, capsys):
    with pytest.raises(MeasureError, match="cannot read"):
        spectrum.read_record(tmp_path / "absent.txt")
    assert spectrum.main([str(tmp_path / "absent.txt")]) == 1

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1\n-1\n1 -1\n")
    with pytest.raises(MeasureError, match="line 3"):
        spectrum.read_record(garbled)

    short = write_record(tmp_path / "short.txt", tone(15)[:1000])
    assert spectrum.main([short]) == 1
    assert "fewer than the 65536" in capsys.readouterr().err

    values = tone(15)
    values[100] = np.nan
    assert spectrum.main([write_record(tmp_path / "nan.txt", values), "--noise"]) == 1
    assert "non-finite" in capsys.readouterr().err


def test_tone_must_sit_in_the_band():
    with pytest.raises(MeasureError, match="tone bin"):
        spectrum.sndr_db(tone(15), tone_bin=200)
    with pytest.raises(MeasureError, match="power of two"):
        spectrum.sndr_db(tone(15), points=60000)
