import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from tanvo import spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "step"
BENCHES = ROOT / "benches"
YMAX = 0.19
SETTINGS = [-YMAX + k * YMAX / 5 for k in range(11)]


def run(folder, stand_in, include, tables, edit=None):
    """Figures and log of a stand-in deck that includes a bench's measurement, with the test's tables beside it.

    As in tanvo.spice.run, the log is read before the exit status is checked.
    """
    deck = (CASES / stand_in).read_text()
    if edit:
        deck = edit(deck)
    (folder / stand_in).write_text(deck)
    shutil.copy(BENCHES / include, folder)
    for name, text in tables.items():
        (folder / name).write_text(text)
    (folder / ".spiceinit").write_text("\n".join(spice.SPICEINIT) + "\n")
    done = subprocess.run(["ngspice", "-b", stand_in], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    found = spice.figures(done.stdout)
    assert done.returncode == 0, done.stdout
    return found, done.stdout


def pwl(name, node, points):
    rows = ", ".join(f"{x!r}, {value!r}" for x, value in points)
    return f"b{name} n{name} 0 v=pwl(v({node}), {rows})\n"


# VCM step

def damping(overshoot):
    """Damping factor of a second-order low pass whose step response overshoots by this fraction."""
    if overshoot == 0:
        return 1.5
    logarithm = math.log(overshoot)
    return -logarithm / math.sqrt(math.pi**2 + logarithm**2)


def vcm_step(folder, overshoots, edit=None):
    assert len(overshoots) == len(SETTINGS)
    table = pwl("damping", "ctl", [(y, damping(over / 100)) for y, over in zip(SETTINGS, overshoots)])
    return run(folder, "vcm_stand_in.sp", "stage1_vcmstep.inc", {"damping.inc": table}, edit)


def test_vcm_step_overshoot_of_a_second_order_response(tmp_path):
    found, _ = vcm_step(tmp_path, [0] * 4 + [25] + [0] * 6)
    assert found["vcm_overshoot_pct"] == pytest.approx(25, abs=0.1)
    assert found["vcm_overshoot_y"] == pytest.approx(SETTINGS[4])


def test_vcm_step_just_past_15_percent(tmp_path):
    found, _ = vcm_step(tmp_path, [15.2] + [5] * 10)
    assert 15 < found["vcm_overshoot_pct"] == pytest.approx(15.2, abs=0.1)
    assert found["vcm_overshoot_y"] == pytest.approx(-YMAX)


def test_vcm_step_that_never_passes_its_final_value_reads_0(tmp_path):
    found, _ = vcm_step(tmp_path, [0] * 11)
    assert found["vcm_overshoot_pct"] == 0
    assert found["vcm_overshoot_y"] == pytest.approx(-YMAX)


@pytest.mark.parametrize("first, second", [(12, 8), (8, 12)])
def test_vcm_step_takes_the_worst_setting(tmp_path, first, second):
    overshoots = [1] * 11
    overshoots[2], overshoots[8] = first, second
    found, _ = vcm_step(tmp_path, overshoots)
    worst = 2 if first > second else 8
    assert found["vcm_overshoot_pct"] == pytest.approx(max(first, second), abs=0.1)
    assert found["vcm_overshoot_y"] == pytest.approx(SETTINGS[worst])


def test_vcm_step_that_the_output_does_not_follow_prints_no_figure(tmp_path):
    found, log = vcm_step(tmp_path, [10] * 11, lambda deck: deck.replace("v=v(nc) ", "v=1.2 "))
    assert "vcm_overshoot_pct" not in found
    assert "less than half the step" in log
    assert "vcm_overshoot is not measured" in log


def test_vcm_step_without_an_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        vcm_step(tmp_path, [10] * 11, lambda deck: deck.replace("boutn outn", "boutn outx"))


def test_vcm_step_without_its_time_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        vcm_step(tmp_path, [10] * 11, lambda deck: deck.replace(".csparam vcmdelay={vcmdelay}", ""))


# code step

RAMP = 0.38 * 100e-9 / 10e-9 * (1 - math.exp(-0.1))


def code_step(folder, rise_gain, fall_gain, edit=None):
    edges = f".param rise_gain={rise_gain!r} fall_gain={fall_gain!r}\n"
    return run(folder, "codestep_stand_in.sp", "stage1_codestep.inc", {"edges.inc": edges}, edit)


def test_code_step_settle_just_past_50_mv(tmp_path):
    # the high-pass peaks at the end of the 10 ns edge and has decayed for 290 ns when the settle window opens
    gain = 50.5e-3 / (RAMP * math.exp(-2.9))
    found, _ = code_step(tmp_path, gain, 0.5 * gain)
    assert found["code_step_cm_mv"] == pytest.approx(gain * RAMP * 1e3, rel=2e-3)
    assert 50 < found["code_step_settle_mv"] == pytest.approx(50.5, rel=3e-3)


@pytest.mark.parametrize("rise_gain, fall_gain", [(1.0, 2.0), (2.0, 1.0)])
def test_code_step_takes_the_worse_edge(tmp_path, rise_gain, fall_gain):
    found, _ = code_step(tmp_path, rise_gain, fall_gain)
    worse = max(rise_gain, fall_gain)
    assert found["code_step_cm_mv"] == pytest.approx(worse * RAMP * 1e3, rel=2e-3)
    assert found["code_step_settle_mv"] == pytest.approx(worse * RAMP * math.exp(-2.9) * 1e3, rel=3e-3)


def test_code_step_without_an_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        code_step(tmp_path, 1.0, 1.0, lambda deck: deck.replace("boutp outp", "boutp outx"))


def test_code_step_held_shorter_than_the_settle_window_prints_no_figure(tmp_path):
    found, log = code_step(tmp_path, 1.0, 1.0, lambda deck: deck.replace("ywidth=1u", "ywidth=200n"))
    assert "code_step_cm_mv" not in found
    assert "code_step_settle_mv" not in found
    assert "the code step is not measured" in log


# input common-mode range

def cm_range(folder, low_corner, low_slope, high_corner, high_slope, edit=None):
    """The range search on a gain of -5 dB between two corners, falling off linearly in dB per volt beyond them."""
    points = [(0.3, -5 + low_slope * (low_corner - 0.3)), (low_corner, -5.0), (high_corner, -5.0),
              (1.9, -5 - high_slope * (1.9 - high_corner))]
    return run(folder, "cm_range_stand_in.sp", "stage1_cm_range.inc", {"gain.inc": pwl("gain", "nic", points)}, edit)


def test_cm_range_nearer_end_below(tmp_path):
    found, _ = cm_range(tmp_path, 0.98, 20, 1.55, 8)
    assert found["cm_gain_db"] == pytest.approx(-5)
    assert found["cm_low_v"] == pytest.approx(0.955, abs=1e-6)
    assert found["cm_high_v"] == pytest.approx(1.6125, abs=1e-6)
    assert found["cm_below_mv"] == pytest.approx(245, abs=1e-3)
    assert found["cm_above_mv"] == pytest.approx(412.5, abs=1e-3)
    assert found["cm_half_width_mv"] == pytest.approx(245, abs=1e-3)


def test_cm_range_nearer_end_above(tmp_path):
    found, _ = cm_range(tmp_path, 0.85, 8, 1.25, 20)
    assert found["cm_low_v"] == pytest.approx(0.7875, abs=1e-6)
    assert found["cm_high_v"] == pytest.approx(1.275, abs=1e-6)
    assert found["cm_half_width_mv"] == pytest.approx(75, abs=1e-3)


def test_cm_range_takes_the_first_exit(tmp_path):
    # the gain leaves the band below 1.0 V and comes back into it at 0.9 V
    points = [(0.3, -5.0), (0.9, -5.0), (0.95, -6.0), (1.0, -5.0), (1.9, -5.0)]
    found, _ = run(tmp_path, "cm_range_stand_in.sp", "stage1_cm_range.inc", {"gain.inc": pwl("gain", "nic", points)})
    assert found["cm_low_v"] == pytest.approx(0.975, abs=1e-6)
    assert found["cm_half_width_mv"] == pytest.approx(225, abs=1e-3)


def test_cm_range_end_beyond_the_supply(tmp_path):
    found, log = cm_range(tmp_path, 0.98, 20, 1.85, 8)
    assert "cm_high_v" not in found and "cm_above_mv" not in found
    assert "the high end is not measured" in log
    assert found["cm_half_width_mv"] == pytest.approx(245, abs=1e-3)


def test_cm_range_far_end_unreached_still_gives_the_nearer(tmp_path):
    found, log = cm_range(tmp_path, 0.35, 20, 1.55, 8)
    assert "cm_low_v" not in found
    assert "the low end is not measured" in log
    assert found["cm_half_width_mv"] == pytest.approx(412.5, abs=1e-3)


def test_cm_range_with_neither_end_reached_prints_no_half_width(tmp_path):
    found, log = cm_range(tmp_path, 0.35, 20, 1.85, 8)
    assert "cm_half_width_mv" not in found
    assert "cm_half_width is not measured" in log


def test_cm_range_without_an_output_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        cm_range(tmp_path, 0.98, 20, 1.55, 8, lambda deck: deck.replace("boutn outn", "boutn outx"))
