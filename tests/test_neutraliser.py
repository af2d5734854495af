import re
import tomllib
from pathlib import Path

import pytest

from tanvo import bench

DECK = Path("benches/stage1_neutraliser.sp")


def deck_parameters():
    line = next(line for line in DECK.read_text().splitlines() if line.startswith(".param"))
    return {name: float(value) for name, value in re.findall(r"(\w+)=([\d.]+)", line)}


def test_deck_follows_the_sizes_file():
    with open("design/sizes.toml", "rb") as stream:
        devices = tomllib.load(stream)["stage1"]["device"]
    found = deck_parameters()
    assert (found["wpair"], found["nfpair"], found["lpair"]) == (devices["input"]["w"], devices["input"]["nf"], devices["input"]["l"])
    assert (found["wneutral"], found["nfneutral"]) == (devices["neutraliser"]["w"], devices["neutraliser"]["nf"])
    assert devices["neutraliser"]["l"] == devices["input"]["l"]


def test_neutraliser_matches_the_pair_by_two_methods(tmp_path):
    # the ac figure is checked against the charge that a 0.1 V ramp moves, which
    # catches a factor of two or a sign, then against the pair's gate-drain capacitance
    found = bench.simulate("stage1", ["tt"], tmp_path, only=["stage1_neutraliser"])[("stage1_neutraliser", "tt")]
    assert found["neutraliser_ff"] > 0
    assert found["neutraliser_ramp_ff"] == pytest.approx(found["neutraliser_ff"], rel=0.1)
    assert found["neutraliser_ff"] == pytest.approx(found["pair_cgd_ff"], rel=0.2)
