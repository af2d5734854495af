import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from tanvo import fourier
from tanvo.fourier import FourierError, figures

CASES = Path(__file__).resolve().parent / "cases" / "fourier"

TABLE = """Fourier analysis for hd3_low:
  No. Harmonics: 10, THD: 1.29871 %, Gridsize: 1024, Interpolation Degree: 1

Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase
-------- ---------   ---------   -----       ---------   -----------
 0       0           2.7079e-15  0           0           0
 1       2e+07       0.48125     -4.4296e-09 1           0
 2       4e+07       1.96204e-14 1.18888     4.07697e-14 1.18888
 3       6e+07       0.00625002  -5.6851e-07 0.0129871   -5.6408e-07

"""


def test_third_harmonic_in_dbc():
    found = figures(TABLE)
    assert found["hd3_low_dbc"] == pytest.approx(20 * math.log10(0.00625002 / 0.48125))
    assert found["hd3_low_vpk"] == pytest.approx(0.48125)


def test_two_tables_keep_their_names():
    found = figures(TABLE + TABLE.replace("hd3_low", "hd3_code2").replace("0.00625002", "0.0125"))
    assert found["hd3_code2_dbc"] - found["hd3_low_dbc"] == pytest.approx(20 * math.log10(0.0125 / 0.00625002))


def test_no_table_fails():
    with pytest.raises(FourierError, match="no fourier table"):
        figures("Note: Simulation executed from .control section\n")


def test_table_without_rows_fails():
    with pytest.raises(FourierError, match="has no rows"):
        figures("Fourier analysis for hd3_low:\n  No. Harmonics: 10\n")


def test_garbled_row_fails():
    with pytest.raises(FourierError, match="unreadable"):
        figures(TABLE.replace(" 3       6e+07       0.00625002", " 3       6e+07       0.0062x5002"))


def test_missing_third_harmonic_fails():
    text = "\n".join(line for line in TABLE.split("\n") if not line.startswith(" 3 "))
    with pytest.raises(FourierError, match="no harmonic 3"):
        figures(text)


def test_third_harmonic_off_its_frequency_fails():
    with pytest.raises(FourierError, match="not three times"):
        figures(TABLE.replace(" 3       6e+07", " 3       5e+07"))


def test_zero_fundamental_fails():
    with pytest.raises(FourierError, match="no positive fundamental"):
        figures(TABLE.replace("0.48125     -4.4296e-09", "0           -4.4296e-09"))


def test_same_vector_twice_fails():
    with pytest.raises(FourierError, match="two fourier tables"):
        figures(TABLE + TABLE)


def test_command_reads_the_signoff_run_log(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(TABLE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fourier.main([]) == 0
    assert capsys.readouterr().out.startswith("hd3_low_dbc = -37.7")


def test_command_fails_on_a_missing_log(tmp_path, capsys):
    assert fourier.main([str(tmp_path / "run.log")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_command_fails_on_a_log_without_a_table(tmp_path, capsys):
    (tmp_path / "run.log").write_text("nothing here\n")
    assert fourier.main([str(tmp_path / "run.log")]) == 1


def direct_harmonic(times, values, frequency, harmonic):
    """Amplitude of one harmonic over the last whole period of a uniformly sampled waveform."""
    period = 1 / frequency
    start = times[-1] - period
    points = [(t, v) for t, v in zip(times, values) if t >= start - 1e-15][:-1]
    step = points[1][0] - points[0][0]
    omega = 2 * math.pi * frequency * harmonic
    real = sum(v * math.cos(omega * t) for t, v in points) * step
    imaginary = sum(v * math.sin(omega * t) for t, v in points) * step
    return 2 / period * math.hypot(real, imaginary)


def test_cubic_against_its_known_harmonic_and_a_second_method(tmp_path):
    # y = x + 0.4 x^2 - 0.2 x^3 at 0.5 V peak gives a second harmonic of 0.05 V and a
    # third of 0.00625 V on a fundamental of 0.48125 V, so a swapped harmonic is 18 dB off
    shutil.copy(CASES / "cubic.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "cubic.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0
    found = figures(done.stdout)
    known = 20 * math.log10(0.00625 / 0.48125)
    assert found["tone_dbc"] == pytest.approx(known, abs=0.05)

    rows = [line.split() for line in (tmp_path / "cubic.txt").read_text().splitlines() if line.strip()]
    times, values = [float(row[0]) for row in rows], [float(row[1]) for row in rows]
    second = 20 * math.log10(direct_harmonic(times, values, 20e6, 3) / direct_harmonic(times, values, 20e6, 1))
    assert found["tone_dbc"] == pytest.approx(second, abs=0.1)
