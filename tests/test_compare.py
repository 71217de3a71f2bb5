import pytest

from measure import compare
from measure.waveform import MeasureError
from tests.test_decisions import decision_table


def test_first_difference_either_way():
    assert compare.first_difference([1, 0, 1, 1], [1, 0, 0, 1]) == 2
    assert compare.first_difference([1, 0, 0, 1], [1, 0, 1, 1]) == 2
    assert compare.first_difference([1, 0], [1, 0]) is None
    with pytest.raises(MeasureError, match="2 and 3 decisions"):
        compare.first_difference([1, 0], [1, 0, 1])


def run_pair(tmp_path, reference, other):
    paths = []
    for name, (inputs, bits) in (("reference", reference), ("other", other)):
        folder = tmp_path / name
        folder.mkdir()
        decision_table(folder, inputs, bits, [2e-9] * len(bits))
        paths.append(str(folder / "decisions.txt"))
    return paths


def test_runs_that_part_at_a_near_zero_input(tmp_path, capsys):
    reference = ([0.1, -0.2, 0.0005, 0.3], [1, 0, 1, 1])
    other = ([0.1, -0.2, 0.0008, -0.3], [1, 0, 0, 0])
    paths = run_pair(tmp_path, reference, other)
    assert compare.main(paths + ["--vdd", "1.8", "--window-rise", "2", "--count", "4",
                                 "--input", "v(sump),v(sumn)", "--output", "v(d)",
                                 "--resolution-mv", "2"]) == 0
    out = capsys.readouterr().out
    assert "same_decisions = 2" in out
    assert "parting_input_mv = 0.800" in out
    assert "parting_within_resolution = 1" in out
    assert "reference_wrong_decisions = 0" in out and "other_wrong_decisions = 0" in out


def test_runs_that_part_on_a_wrong_decision(tmp_path, capsys):
    reference = ([0.1, 0.05, -0.1], [1, 1, 0])
    other = ([0.1, 0.05, -0.1], [1, 0, 0])
    paths = run_pair(tmp_path, reference, other)
    assert compare.main(paths + ["--vdd", "1.8", "--window-rise", "2", "--count", "3",
                                 "--input", "v(sump),v(sumn)", "--output", "v(d)",
                                 "--resolution-mv", "2"]) == 0
    out = capsys.readouterr().out
    assert "same_decisions = 1" in out and "parting_within_resolution = 0" in out
    assert "other_wrong_decisions = 1" in out


def test_missing_run_fails(tmp_path, capsys):
    paths = run_pair(tmp_path, ([0.1, 0.2], [1, 1]), ([0.1, 0.2], [1, 1]))
    assert compare.main([paths[0], str(tmp_path / "absent.txt"), "--vdd", "1.8",
                         "--window-rise", "2", "--count", "1", "--input", "v(sump),v(sumn)",
                         "--output", "v(d)", "--resolution-mv", "2"]) == 1
    assert "cannot read" in capsys.readouterr().err
