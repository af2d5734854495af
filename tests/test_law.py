import pytest

from tanvo import bench, law
from tanvo.law import LawError, figures, straight_line_error


def log(points):
    return "".join(f"y_{index:02d} = {y}\ngain_{index:02d} = {gain}\n" for index, (y, gain) in enumerate(points))


def test_straight_line_has_no_error():
    span, error = straight_line_error([-1, 0, 1, 2], [-3.0, 1.0, 5.0, 9.0])
    assert span == pytest.approx(12.0) and error == pytest.approx(0.0, abs=1e-12)


def test_bent_line_error_is_the_largest_distance():
    # the least-squares line through (0, 0), (1, 1), (2, 0) is y = 1/3, so the middle point is 2/3 off
    assert straight_line_error([0, 1, 2], [0.0, 1.0, 0.0])[1] == pytest.approx(2 / 3)


def test_largest_distance_in_either_order():
    ys = [0, 1, 2, 3, 4]
    up = [0.0, 1.0, 2.0, 3.5, 4.0]
    down = list(reversed(up))
    assert straight_line_error(ys, up)[1] == pytest.approx(straight_line_error(ys, down)[1])
    assert straight_line_error(ys, up)[1] > straight_line_error(ys, [0.0, 1.0, 2.0, 3.2, 4.0])[1]


def test_distance_either_side_of_the_row():
    # a middle point raised by d over a straight line is 2d/3 from the fit, so d = 0.9 gives 0.6
    assert figures(log([(0, 0.0), (1, 0.915), (2, 0.0)]))["gain_law_db"] == pytest.approx(0.61)
    assert figures(log([(0, 0.0), (1, 0.885), (2, 0.0)]))["gain_law_db"] == pytest.approx(0.59)


def test_figures_from_a_log():
    found = figures("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + log([(-0.19, -6.0), (0.0, 9.0), (0.19, 18.0)]))
    assert found["gain_span_db"] == pytest.approx(24.0)
    assert found["gain_law_db"] == pytest.approx(2 * 3.0 / 3)


def test_too_few_points_fail():
    with pytest.raises(LawError, match="three or more"):
        straight_line_error([0, 1], [0.0, 1.0])


def test_unequal_lengths_fail():
    with pytest.raises(LawError, match="three or more"):
        straight_line_error([0, 1, 2], [0.0, 1.0])


def test_single_y_fails():
    with pytest.raises(LawError, match="more than one value"):
        straight_line_error([1, 1, 1], [0.0, 1.0, 2.0])


def test_non_finite_gain_fails():
    with pytest.raises(LawError, match="not a finite number"):
        straight_line_error([0, 1, 2], [0.0, float("nan"), 2.0])


def test_garbled_gain_fails():
    with pytest.raises(LawError, match="unparsable value"):
        figures(log([(0, 0.0), (1, 1.0), (2, 2.0)]).replace("gain_01 = 1.0", "gain_01 = 1.0.0"))


def test_missing_point_fails():
    with pytest.raises(LawError, match="not a full sweep"):
        figures(log([(0, 0.0), (1, 1.0), (2, 2.0), (3, 3.0)]).replace("gain_02 = 2.0\n", ""))


def test_error_line_fails():
    with pytest.raises(LawError, match="ngspice reported"):
        figures(log([(0, 0.0), (1, 1.0), (2, 2.0)]) + "Error: no such vector g\n")


def test_empty_log_fails():
    with pytest.raises(LawError, match="printed 0 gains"):
        figures("")


def test_post_step_reads_the_run_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log([(0, 0.0), (1, 1.0), (2, 0.0)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert law.main([]) == 0
    assert "gain_law_db = 0.666667" in capsys.readouterr().out


def test_post_step_without_a_log_fails(tmp_path, capsys):
    assert law.main([str(tmp_path / "run.log")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_gain_law_ends_agree_with_the_ac_bench(tmp_path):
    # the law's end points come from a second deck, an ac sweep at one frequency,
    # and must equal the ac bench's gain at 1 MHz at the same settings
    points = bench.law("stage1", ["tt"], tmp_path / "law")["tt"]
    found = bench.simulate("stage1", ["tt"], tmp_path / "sim", only=["stage1_ac"])[("stage1_ac", "tt")]
    assert points[0][0] == pytest.approx(-0.19) and points[-1][0] == pytest.approx(0.19)
    assert points[0][1] == pytest.approx(found["gain_low_db"], abs=0.05)
    assert points[-1][1] == pytest.approx(found["gain_high_db"], abs=0.05)
