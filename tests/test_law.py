import pytest

from tanvo import bench


def test_gain_law_ends_agree_with_the_ac_bench(tmp_path, monkeypatch):
    # the law's end points come from a second deck, an ac sweep at one frequency,
    # and must equal the ac bench's gain at 1 MHz at the same settings
    points = bench.law("stage1", ["tt"], tmp_path / "law")["tt"]
    found = bench.simulate("stage1", ["tt"], tmp_path / "sim", only=["stage1_ac"])[("stage1_ac", "tt")]
    assert points[0][0] == pytest.approx(-0.19) and points[-1][0] == pytest.approx(0.19)
    assert points[0][1] == pytest.approx(found["gain_low_db"], abs=0.05)
    assert points[-1][1] == pytest.approx(found["gain_high_db"], abs=0.05)
