import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tanvo import fourier, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "hd3"
SEARCH = ROOT / "benches" / "stage1_near0.inc"
CODES = 64

# the stand-in's output for 0.5 V peak through x - 0.1 x^3, at 0 dB
FUNDAMENTAL = 0.5 - 0.1 * 0.75 * 0.5**3
THIRD = 0.1 * 0.25 * 0.5**3


def search(folder, gains):
    """Figures and log of the near-0 dB search on the stand-in, with a gain in dB for each code."""
    assert len(gains) == CODES
    shutil.copy(CASES / "stand_in.sp", folder)
    shutil.copy(SEARCH, folder)
    points = [f"{code},{gain!r}" for code, gain in enumerate(gains)]
    rows = [", ".join(points[start:start + 8]) for start in range(0, CODES, 8)]
    (folder / "gain.inc").write_text("bgain ngain 0 v=pwl(v(ncode),\n" + ",\n".join("+ " + row for row in rows) + ")\n")
    (folder / ".spiceinit").write_text("\n".join(spice.SPICEINIT) + "\n")
    done = subprocess.run(["ngspice", "-b", "stand_in.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert done.returncode == 0, done.stdout
    log = done.stdout
    scanned = [int(code) for code in re.findall(r"(?m)^code (\d+) gain \S+ dB$", log)]
    assert scanned == list(range(CODES))
    return spice.figures(log), log


def assert_picked(found, log, code, gain_db):
    assert found["code_near0"] == code
    assert found["gain_near0_db"] == pytest.approx(gain_db, abs=1e-6)
    # the transient ran at the picked code: its fundamental carries that code's gain
    figures = fourier.figures(log)
    assert set(figures) == {"hd3_near0_dbc", "hd3_near0_vpk"}
    assert figures["hd3_near0_vpk"] == pytest.approx(10 ** (gain_db / 20) * FUNDAMENTAL, rel=2e-3)
    assert figures["hd3_near0_dbc"] == pytest.approx(20 * math.log10(THIRD / FUNDAMENTAL), abs=0.2)


def test_rising_gain_takes_the_highest_code_at_or_below_minus_3_db(tmp_path):
    found, log = search(tmp_path, [-12.5 + 0.3 * code for code in range(CODES)])
    assert_picked(found, log, 31, -3.2)


@pytest.mark.parametrize("dip", [-4.0, -3.1])
def test_gain_that_falls_again_takes_the_higher_code(tmp_path, dip):
    # codes 0 to 10 qualify at -3.5 dB, then only code 41, below and above that in turn
    gains = [-3.5] * 11 + [-1.0] * 30 + [dip] + [2.0] * 22
    found, log = search(tmp_path, gains)
    assert_picked(found, log, 41, dip)


def test_just_above_minus_3_db_does_not_qualify_and_just_below_does(tmp_path):
    gains = [-6.0] * 20 + [-3.01, -2.99] + [0.0] * 42
    found, log = search(tmp_path, gains)
    assert_picked(found, log, 20, -3.01)


def test_no_qualifying_code_prints_no_figure(tmp_path):
    found, log = search(tmp_path, [-2.99 + 0.2 * code for code in range(CODES)])
    assert found == {}
    assert fourier.tables(log) == {}
    assert "no gain code is at or below -3 dB at 1 MHz: hd3_near0 is not measured" in log
    with pytest.raises(fourier.FourierError, match="no fourier table"):
        fourier.figures(log)


def test_bench_includes_the_search():
    body = spice.bench_body(ROOT / "benches" / "stage1_hd3.sp", [])
    assert f'.include "{SEARCH}"' in body.splitlines()
