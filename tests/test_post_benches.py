import math
import re
from pathlib import Path

import pytest

from tanvo import bench, fourier, loopbench, spice

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "post" / "stand_in.spice"
AC = ROOT / "benches" / "post_ac.sp"
HD3 = ROOT / "benches" / "post_hd3.sp"


def run(deck, folder, **parameters):
    body = spice.bench_body(deck, [STAND_IN]) + "".join(f".param {name}={value}\n" for name, value in parameters.items())
    tt = bench.corners(["tt"])[0]
    return spice.run(body, folder, tt, post=fourier.figures if deck == HD3 else None)


def test_ac_bench_reads_the_stand_in(tmp_path):
    found = run(AC, tmp_path, vocm=0.65, out_level=0.6)
    assert found["gain_db"] == pytest.approx(20 * math.log10(2.5), abs=0.01)

    # one pole of 200 ohm and 1 pF, with the driving stage's impedance kept out of the gain
    assert found["bw_mhz"] == pytest.approx(1e-6 / (2 * math.pi * 200 * 1e-12), rel=0.01)
    assert found["peaking_db"] == pytest.approx(0, abs=0.01)

    # 20 fF and 5 fF across a gain of -3, so 40 fF, and not the 25 fF of the plain capacitors
    assert found["cin_ff"] == pytest.approx(40, rel=0.01)
    assert found["cm_error_mv"] == pytest.approx(30 + 650 - 600, abs=0.1)
    assert found["idd_ma"] == pytest.approx(2.0, abs=0.01)


def test_ac_bench_measures_the_output_level_either_side(tmp_path):
    above = run(AC, tmp_path / "above", vocm=0.6, out_level=0.6, stand_offset=0.12)
    below = run(AC, tmp_path / "below", vocm=0.6, out_level=0.6, stand_offset=-0.12)
    assert above["cm_error_mv"] == pytest.approx(120, abs=0.1)
    assert below["cm_error_mv"] == pytest.approx(120, abs=0.1)


def test_hd3_bench_scales_the_tone_to_the_swing(tmp_path):
    cubic = 0.1
    found = run(HD3, tmp_path, stand_cubic=cubic)
    assert found["out_vpp"] == pytest.approx(1.01, abs=0.002)
    assert found["hd3_vpk"] == pytest.approx(found["out_vpp"] / 2, rel=0.003)

    # x - k x^3 at a fundamental amplitude a has a third harmonic of k a^3 / 4
    amplitude = found["hd3_vpk"] / (1 - 0.75 * cubic * (found["hd3_vpk"]) ** 2)
    third = cubic * amplitude**3 / 4
    assert found["hd3_dbc"] == pytest.approx(20 * math.log10(third / found["hd3_vpk"]), abs=0.2)


def test_hd3_bench_reports_a_clipped_swing_below_the_row(tmp_path):
    # each side clips at 0.15 V, so even a square wave has a fundamental of only 4/pi 0.3 V peak
    found = run(HD3, tmp_path, stand_clip=0.15)
    assert found["out_vpp"] < 2 * 4 / math.pi * 0.3


def test_hand_input_capacitance_agrees_with_the_admittance(tmp_path):
    found = bench.simulate("post", ["tt"], tmp_path, only=["post_cin_hand"])[("post_cin_hand", "tt")]
    assert found["drain_gain"] > 2 and 0 < found["source_gain"] < 1
    assert found["cin_hand_ff"] == pytest.approx(found["cin_ff"], rel=0.15)


def sizes_of(line):
    return dict(re.findall(r"(\w+)=(\S+)", line))


def test_hand_bench_copies_the_cell_devices():
    cell = (ROOT / "cells" / "vga_post.spice").read_text()
    deck = (ROOT / "benches" / "post_cin_hand.sp").read_text()
    pair = re.search(r"^XM1A (.*)$", cell, re.M)[1]
    neutraliser = re.search(r"^XCNA (.*)$", cell, re.M)[1]
    for copy in ("xcgd", "xcgs", "xcgb"):
        line = re.search(rf"^{copy} (.*)$", deck, re.M)[1]
        assert line.split()[4] == pair.split()[4]
        assert sizes_of(line) == sizes_of(pair)
    assert sizes_of(re.search(r"^xcn (.*)$", deck, re.M)[1]) == sizes_of(neutraliser)


def test_loops_of_the_post_amplifier_cross_0_db(tmp_path):
    found = loopbench.run("post", ["tt"], tmp_path, workers=1)["tt"]
    assert set(found) == {"cmfb", "reference"}
    for settings in found.values():
        assert [setting.crosses for setting in settings] == [True]
