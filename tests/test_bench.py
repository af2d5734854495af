import pytest

from tanvo import bench
from tanvo.bench import BenchError
from tanvo.law import LawError
from tanvo.spice import SpiceError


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


def test_spread_of_known_runs():
    found = bench.spread([{"load_ua": 10.0}, {"load_ua": 14.0}, {"load_ua": 12.0}])
    assert found["load_ua"] == pytest.approx((12.0, 2.0, 10.0, 14.0))


@pytest.mark.parametrize("values", [[3.0, -1.0], [-1.0, 3.0]])
def test_spread_least_and_greatest_in_either_order(values):
    _, _, least, greatest = bench.spread([{"gain_high_db": value} for value in values])["gain_high_db"]
    assert (least, greatest) == (-1.0, 3.0)


def test_spread_needs_two_runs():
    with pytest.raises(BenchError, match="two runs or more"):
        bench.spread([{"load_ua": 1.0}])


@pytest.mark.parametrize("second", [{}, {"load_ua": 1.0, "replica_ua": 2.0}])
def test_spread_rejects_a_run_with_other_figures(second):
    with pytest.raises(BenchError, match="differ in figure"):
        bench.spread([{"load_ua": 1.0}, second])


def test_samples_run_with_seeds_one_to_n(monkeypatch, tmp_path):
    seen = []

    def run_many(jobs, workers):
        seen.extend(job.seed for job in jobs)
        return [{"load_ua": float(job.seed)} for job in jobs]

    monkeypatch.setattr(bench.spice, "run_many", run_many)
    found = bench.simulate("stage1", ["tt"], tmp_path, only=["stage1_load"], samples=3)
    assert seen == [1, 2, 3]
    assert found == {("stage1_load", "tt"): [{"load_ua": 1.0}, {"load_ua": 2.0}, {"load_ua": 3.0}]}


def test_crossings_corners_are_read(monkeypatch, tmp_path):
    seen = []

    def run_many(jobs, workers):
        seen.extend((job.corner.name, job.corner.process, job.corner.vdd) for job in jobs)
        return [{"gain_db": 8.5} for _ in jobs]

    monkeypatch.setattr(bench.spice, "run_many", run_many)
    bench.simulate("post", ["ss_cold_1v71", "fs_hot"], tmp_path, only=["post_ac"], corners_path="benches/crossings.toml")
    assert seen == [("ss_cold_1v71", "ss", 1.71), ("fs_hot", "fs", 1.8)]


def test_a_locked_corner_is_not_a_crossing():
    with pytest.raises(BenchError, match="no corner tt in benches/crossings.toml"):
        bench.corners(["tt"], "benches/crossings.toml")


def test_given_cells_replace_the_schematic(monkeypatch, tmp_path):
    extracted = tmp_path / "vga_post.spice"
    extracted.write_text(".subckt vga_post VDD VSS INP INN OUTP OUTN VREF VOCM IB\n* extracted stand-in\n.ends vga_post\n")
    bodies = []

    def run_many(jobs, workers):
        bodies.extend(job.body for job in jobs)
        return [{"gain_db": 8.5} for _ in jobs]

    monkeypatch.setattr(bench.spice, "run_many", run_many)
    bench.simulate("post", ["tt"], tmp_path / "runs", only=["post_ac"], cells=[extracted])
    assert f'.include "{extracted.resolve()}"' in bodies[0]
    assert "cells/vga_post.spice" not in bodies[0]
    assert ".options klu rshunt=1e12\n" in bodies[0]


def test_schematic_runs_take_no_signoff_options(monkeypatch, tmp_path):
    bodies = []

    def run_many(jobs, workers):
        bodies.extend(job.body for job in jobs)
        return [{"gain_db": 8.5} for _ in jobs]

    monkeypatch.setattr(bench.spice, "run_many", run_many)
    bench.simulate("post", ["tt"], tmp_path, only=["post_ac"])
    assert ".options klu" not in bodies[0]


@pytest.mark.parametrize("text, reason", [
    (None, "no such file"),
    ("[spice]\noptions = \"\"\n", "gives no \\[spice\\] options"),
    ("[vars]\nextraction = \"\"\n", "gives no \\[spice\\] options"),
    ("[spice\n", "not valid TOML"),
])
def test_missing_signoff_options_fail(text, reason, tmp_path):
    path = tmp_path / "vga.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=reason):
        bench.signoff_options(path)


def test_missing_cells_fail(tmp_path):
    with pytest.raises(SpiceError, match="vga_post.spice does not exist"):
        bench.simulate("post", ["tt"], tmp_path, only=["post_ac"], cells=[tmp_path / "vga_post.spice"])
