import pytest

from tanvo import bench
from tanvo.bench import BenchError
from tanvo.law import LawError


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
    with pytest.raises(LawError, match="not a full sweep"):
        bench.law("stage1", ["tt"], tmp_path)


def test_law_rejects_a_gain_without_its_y(monkeypatch, tmp_path):
    printed = {f"gain_{index:02d}": float(index) for index in range(3)} | {"y_00": -0.1, "y_01": 0.0}
    monkeypatch.setattr(bench.spice, "bench_body", lambda deck, cells: "")
    monkeypatch.setattr(bench.spice, "run_many", lambda jobs, workers: [printed for _ in jobs])
    with pytest.raises(LawError, match="no y_02"):
        bench.law("stage1", ["tt"], tmp_path)


def test_parameter_override_lines():
    assert bench.parameters(["vcm=1.3", "ib0=12u"]) == ".param vcm=1.3\n.param ib0=12u\n"


def test_garbled_parameter_override_fails():
    with pytest.raises(BenchError, match="not NAME=VALUE"):
        bench.parameters(["vcm"])


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(BenchError, match="no bench stage1_noise"):
        bench.simulate("stage1", ["tt"], tmp_path, only=["stage1_noise"])
