import re

import numpy as np
import pytest

from measure import decisions
from measure.waveform import MeasureError, read_wrdata

PERIOD = 3.906e-6
VDD = 1.8
STEP = PERIOD / 1000


def decision_table(tmp_path, inputs, bits, delays, flips=None):
    """PH1 high in the first half of each period. Cycle k's input is held while PH1 is high
    and D takes bit k a delay after PH1 falls; flips maps a cycle to a time after the fall
    at which D turns over."""
    flips = flips or {}
    time = np.arange(0, (len(inputs) + 1) * PERIOD, STEP)
    phase = (time % PERIOD) / PERIOD
    cycle = (time // PERIOD).astype(int)
    ph1 = np.where((phase > 0.02) & (phase < 0.5), VDD, 0.0)
    difference = np.array([inputs[min(k, len(inputs) - 1)] for k in cycle])
    level = np.zeros_like(time)
    state = 0
    for index, t in enumerate(time):
        k = cycle[index]
        since = t - (k * PERIOD + 0.5 * PERIOD)
        if k < len(bits) and since >= delays[k]:
            state = bits[k]
            if k in flips and since >= flips[k]:
                state = 1 - bits[k]
        level[index] = state * VDD
    columns = {"time": time, "v(ph1)": ph1, "v(sump)": 0.9 + difference / 2,
               "v(sumn)": 0.9 - difference / 2, "v(d)": level}
    path = tmp_path / "decisions.txt"
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values()))
    path.write_text(" ".join(columns) + "\n" + rows + "\n")
    return read_wrdata(path)


def test_right_decisions_and_their_times(tmp_path):
    inputs = [0.05, -0.3, 0.0005, -0.0005, 0.2]
    bits = [1, 0, 0, 1, 1]
    delays = [3e-9, 5e-9, 20e-9, 20e-9, 3e-9]
    table = decision_table(tmp_path, inputs, bits, delays)
    measured, finals, last_move = decisions.decisions(table, VDD, "v(sump)", "v(sumn)", "v(d)", 1, 5)
    assert np.allclose(measured, inputs, atol=1e-6)
    assert list(finals) == bits
    # D moves only where the bit changes: decisions 1 (1 to 0) and 3 (0 to 1)
    assert last_move[0] == pytest.approx(3e-9, abs=2 * STEP)
    assert last_move[1] == pytest.approx(5e-9, abs=2 * STEP)
    assert last_move[2] == 0
    assert last_move[3] == pytest.approx(20e-9, abs=2 * STEP)
    # the two decisions against half a millivolt are within a 2 mV resolution
    assert not decisions.wrong(measured, finals, 2e-3).any()
    assert decisions.wrong(measured, finals, 0.1e-3).sum() == 2


def test_a_late_flip_is_a_wrong_decision(tmp_path, capsys):
    inputs = [0.06, -0.1, 0.3]
    bits = [1, 0, 1]
    table_path = tmp_path / "decisions.txt"
    decision_table(tmp_path, inputs, bits, [2e-9, 2e-9, 2e-9], flips={2: 25e-9})
    assert decisions.main([str(table_path), "--vdd", "1.8", "--first-edge", "1", "--count", "3",
                           "--input", "v(sump),v(sumn)", "--output", "v(d)",
                           "--resolution-mv", "2"]) == 0
    out = capsys.readouterr().out
    assert "wrong_decisions = 1" in out
    assert "worst_wrong_input_mv = 300.000" in out
    settle = float(re.search(r"decision_settle_ns = (\S+)", out).group(1))
    assert settle == pytest.approx(25, abs=STEP * 2e9)
    assert "peak_comparator_input_v = 0.3000" in out


def test_worst_wrong_input_in_either_order(tmp_path, capsys):
    for inputs in ([0.05, -0.2], [-0.2, 0.05]):
        bits = [0 if value > 0 else 1 for value in inputs]
        decision_table(tmp_path, inputs, bits, [2e-9, 2e-9])
        assert decisions.main([str(tmp_path / "decisions.txt"), "--vdd", "1.8", "--first-edge", "1",
                               "--count", "2", "--input", "v(sump),v(sumn)", "--output", "v(d)",
                               "--resolution-mv", "2"]) == 0
        out = capsys.readouterr().out
        assert "wrong_decisions = 2" in out and "worst_wrong_input_mv = 200.000" in out


def test_short_run_missing_column_or_garbled_table_fails(tmp_path, capsys):
    table = decision_table(tmp_path, [0.1, -0.1], [1, 0], [2e-9, 2e-9])
    with pytest.raises(MeasureError, match="PH1 falls"):
        decisions.decisions(table, VDD, "v(sump)", "v(sumn)", "v(d)", 1, 5)
    with pytest.raises(MeasureError, match="no column v\\(db\\)"):
        decisions.decisions(table, VDD, "v(sump)", "v(sumn)", "v(db)", 1, 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ph1) v(sump) v(sumn) v(d)\n0 0 0.9 0.9 nope\n")
    assert decisions.main([str(garbled), "--vdd", "1.8", "--first-edge", "1", "--input",
                           "v(sump),v(sumn)", "--output", "v(d)", "--resolution-mv", "2"]) == 1
    assert "not numbers" in capsys.readouterr().err
    assert decisions.main([str(tmp_path / "absent.txt"), "--vdd", "1.8", "--first-edge", "1",
                           "--input", "v(sump)", "--output", "v(d)", "--resolution-mv", "2"]) == 1
    assert "not POS,NEG" in capsys.readouterr().err


def test_d_between_levels_fails(tmp_path):
    table = decision_table(tmp_path, [0.1, -0.1, 0.1], [1, 0, 1], [2e-9, 2e-9, 2e-9])
    table["v(d)"] = np.full_like(table["v(d)"], 0.9)
    with pytest.raises(MeasureError, match="between logic levels"):
        decisions.decisions(table, VDD, "v(sump)", "v(sumn)", "v(d)", 1, 2)


def test_window_given_as_the_rise_that_registers_it(tmp_path, capsys):
    inputs = [0.2, 0.1, -0.1]
    bits = [0, 1, 0]
    decision_table(tmp_path, inputs, bits, [2e-9, 2e-9, 2e-9])
    # the window's first bit is registered at PH1 rise 3, from the decision at fall 2
    assert decisions.main([str(tmp_path / "decisions.txt"), "--vdd", "1.8", "--window-rise", "3.0",
                           "--count", "2", "--input", "v(sump),v(sumn)", "--output", "v(d)",
                           "--resolution-mv", "2"]) == 0
    assert "wrong_decisions = 0" in capsys.readouterr().out
    assert decisions.main([str(tmp_path / "decisions.txt"), "--vdd", "1.8", "--first-edge", "1",
                           "--count", "2", "--input", "v(sump),v(sumn)", "--output", "v(d)",
                           "--resolution-mv", "2"]) == 0
    assert "wrong_decisions = 1" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        decisions.main([str(tmp_path / "decisions.txt"), "--vdd", "1.8", "--window-rise", "2.5",
                        "--input", "v(sump),v(sumn)", "--output", "v(d)", "--resolution-mv", "2"])
    with pytest.raises(SystemExit):
        decisions.main([str(tmp_path / "decisions.txt"), "--vdd", "1.8", "--window-rise", "1",
                        "--input", "v(sump),v(sumn)", "--output", "v(d)", "--resolution-mv", "2"])
