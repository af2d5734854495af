import pytest

from tanvo import bench
from tanvo.bench import BenchError, straight_line_error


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


def test_too_few_points_fail():
    with pytest.raises(BenchError, match="three or more"):
        straight_line_error([0, 1], [0.0, 1.0])


def test_unequal_lengths_fail():
    with pytest.raises(BenchError, match="three or more"):
        straight_line_error([0, 1, 2], [0.0, 1.0])


def test_single_y_fails():
    with pytest.raises(BenchError, match="more than one value"):
        straight_line_error([1, 1, 1], [0.0, 1.0, 2.0])


def test_unknown_block_fails():
    with pytest.raises(BenchError, match="no benches for stage9"):
        bench.block("stage9")


def test_unknown_corner_fails(monkeypatch):
    with pytest.raises(BenchError, match="no corner tt_hot"):
        bench.corners(["tt_hot"])


def test_law_rejects_a_sweep_with_a_missing_point(monkeypatch, tmp_path):
    printed = {f"gain_{index:02d}": float(index) for index in (0, 1, 3)} | {f"y_{index:02d}": 0.1 * index for index in (0, 1, 3)}
    monkeypatch.setattr(bench.spice, "bench_body", lambda deck, cells: "")
    monkeypatch.setattr(bench.spice, "run_many", lambda jobs, workers: [printed for _ in jobs])
    with pytest.raises(BenchError, match="not a full sweep"):
        bench.law("stage1", ["tt"], tmp_path)


def test_law_rejects_a_gain_without_its_y(monkeypatch, tmp_path):
    printed = {f"gain_{index:02d}": float(index) for index in range(3)} | {"y_00": -0.1, "y_01": 0.0}
    monkeypatch.setattr(bench.spice, "bench_body", lambda deck, cells: "")
    monkeypatch.setattr(bench.spice, "run_many", lambda jobs, workers: [printed for _ in jobs])
    with pytest.raises(BenchError, match="no y_02"):
        bench.law("stage1", ["tt"], tmp_path)


def test_non_finite_gain_fails():
    with pytest.raises(BenchError, match="not a finite number"):
        straight_line_error([0, 1, 2], [0.0, float("nan"), 2.0])


def test_parameter_override_lines():
    assert bench.parameters(["vcm=1.3", "ib0=12u"]) == ".param vcm=1.3\n.param ib0=12u\n"


def test_garbled_parameter_override_fails():
    with pytest.raises(BenchError, match="not NAME=VALUE"):
        bench.parameters(["vcm"])


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(BenchError, match="no bench stage1_noise"):
        bench.simulate("stage1", ["tt"], tmp_path, only=["stage1_noise"])
