import numpy as np
import pytest

from measure import record, spectrum

from tests.test_sinc2 import write_table

PERIOD, VDD = 3.906e-6, 1.8
POINTS, TONE_BIN, FIRST = 8192, 6, 5


def sine_bits(cycles, amplitude=0.2 * 10 ** (-1 / 20), vref=0.3):
    """Bits of the ideal second-order loop on a coherent sine from cycle FIRST - 1 on."""
    x1 = x2 = 0.0
    bits = []
    for n in range(cycles):
        u = amplitude * np.sin(2 * np.pi * TONE_BIN * (n - FIRST + 1) / POINTS)
        v = 1.0 if u + 2 * x1 + 4 * x2 >= 0 else -1.0
        x1, x2 = x1 + u - vref * v, x2 + 0.25 * x1
        bits.append(int(v > 0))
    return np.array(bits)


def waveform(path, pattern):
    """PH1 high from 10 to 50 % of each cycle; DOUT shows the cycle's bit after PH1 rises."""
    time = np.arange(0, len(pattern) * PERIOD, PERIOD / 20)
    phase = (time % PERIOD) / PERIOD
    cycle = np.floor(time / PERIOD).astype(int)
    ph1 = np.where((phase > 0.1) & (phase < 0.5), VDD, 0.0)
    dout = np.where(phase >= 0.1, pattern[cycle] * VDD, VDD * (1 - pattern[cycle]))
    write_table(path, ["time", "v(ph1)", "v(dout)"], [time, ph1, dout])
    return str(path)


def test_record_reads_the_bits_and_their_sndr(tmp_path, capsys):
    pattern = sine_bits(POINTS + FIRST)
    table = waveform(tmp_path / "wave.txt", pattern)
    bits_file = tmp_path / "bits.txt"
    assert record.main([table, "--vdd", str(VDD), "--first-edge", str(FIRST), "--points",
                        str(POINTS), "--tone-bin", str(TONE_BIN), "--bits", str(bits_file)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    bits = np.loadtxt(bits_file, dtype=int)
    assert np.array_equal(bits, pattern[FIRST - 1:FIRST - 1 + POINTS])
    expected, level = spectrum.sndr_db(2 * bits - 1, tone_bin=TONE_BIN, points=POINTS)
    assert float(printed["sndr_db"]) == pytest.approx(expected, abs=0.01)
    assert expected > 70
    assert float(printed["signal_dbfs"]) == pytest.approx(-1, abs=0.2)
    assert int(printed["record_bits"]) == POINTS


def test_short_or_garbled_record_fails(tmp_path, capsys):
    table = waveform(tmp_path / "wave.txt", sine_bits(POINTS // 2))
    assert record.main([table, "--vdd", str(VDD), "--first-edge", "1", "--points", str(POINTS),
                        "--tone-bin", str(TONE_BIN)]) == 1
    assert "PH1 rises" in capsys.readouterr().err
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ph1) v(dout)\n0 0 0\n1e-9 x 0\n")
    assert record.main([str(garbled), "--vdd", str(VDD), "--first-edge", "1", "--points",
                        str(POINTS), "--tone-bin", str(TONE_BIN)]) == 1
    assert "not numbers" in capsys.readouterr().err
