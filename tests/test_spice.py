import os
import shutil
from pathlib import Path

import pytest

from tanvo.kit import Corner
from tanvo.spice import SPICEINIT, Job, SpiceError, bench_body, figures, run, run_many

CASES = Path(__file__).resolve().parent / "cases"
TT = Corner("tt", "tt", 1.8, 27.0)

# one nfet_01v8, W = 5 um and L = 0.15 um, at VGS = VDS = 0.9 V
ONE_DEVICE = """\
vd d 0 0.9
vg g 0 0.9
xm1 d g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
.control
op
let id = -i(vd)
print id
print @m.xm1.msky130_fd_pr__nfet_01v8[vth]
.endc
"""


def log(name):
    # captured from ngspice -b on the deck of the same name, with run's .spiceinit
    return (CASES / "ngspice" / f"{name}.out").read_text()


def fake_ngspice(folder, script):
    """A PATH on which ngspice is a shell script, ahead of the tools it uses."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    tools = {str(Path(shutil.which(name)).parent) for name in ("sed", "grep")}
    return os.pathsep.join([str(folder), *sorted(tools)])


@pytest.fixture(scope="module")
def device_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("device")
    return folder, run(ONE_DEVICE, folder, TT)


def test_figures_of_measures():
    found = figures(log("figures"))
    assert (found["rise_time"], found["peak"], found["mean"]) == (2.361559e-09, 1.799949, 0.9899767)


def test_figures_strip_the_op_plot_prefix():
    assert figures(log("figures"))["x"] == 1.0e-3


def test_figures_strip_the_const_prefix():
    assert figures(log("figures"))["pi"] == pytest.approx(3.1415926536)


def test_figures_of_echo():
    assert figures(log("figures"))["gain_db"] == 12.5


def test_figures_are_only_the_printed_ones():
    assert sorted(figures(log("figures"))) == ["gain_db", "mean", "peak", "pi", "rise_time", "x"]


def test_failed_measure():
    with pytest.raises(SpiceError, match="never"):
        figures(log("failed_measure"))


def test_failed_measure_line_alone():
    with pytest.raises(SpiceError, match="failed!"):
        figures(" meas tran never when v(out)=5 failed!\n")


def test_error_line():
    with pytest.raises(SpiceError, match="unknown subckt"):
        figures(log("error_line"))


def test_error_after_a_progress_line():
    with pytest.raises(SpiceError, match="measure limited"):
        figures(" Reference value :  0.00000e+00\rError: measure limited to tran, dc, sp, or ac analysis\n")


def test_garbled_complex_value():
    with pytest.raises(SpiceError, match="unparsable value"):
        figures(log("garbled_value"))


def test_garbled_number():
    with pytest.raises(SpiceError, match="unparsable value"):
        figures("gain_db = 12.5.1\n")


def test_infinite_value():
    with pytest.raises(SpiceError, match="unparsable value"):
        figures(log("infinite_value"))


def test_overflowing_value():
    with pytest.raises(SpiceError, match="not a finite number"):
        figures("gain_db = 1e999\n")


def test_ignored_netlist_line():
    with pytest.raises(SpiceError, match="not a valid resistor instance line"):
        figures(log("ignored_line"))


def test_missing_vector():
    with pytest.raises(SpiceError, match="not available"):
        figures("Warning from checkvalid: vector nowhere is not available or has zero length.\n")


def test_name_printed_in_a_loop_keeps_its_last_value():
    assert figures("g1 = 1.0e-3\ng1 = 2.0e-3\n") == {"g1": 2.0e-3}


def test_name_printed_twice_with_one_value():
    assert figures("idd = 1.0e-3\nop1.idd = 1.0e-3\n") == {"idd": 1.0e-3}


def test_model_dump_is_no_figure():
    assert figures("    lintnoi <<NAN, error = 7>>\nTotal elapsed time (seconds) = 3.633\n") == {}


def test_run_drain_current(device_run):
    assert device_run[1]["id"] == pytest.approx(232.2e-6, rel=0.01)


def test_run_threshold(device_run):
    assert device_run[1]["@m.xm1.msky130_fd_pr__nfet_01v8[vth]"] == pytest.approx(0.71, abs=0.01)


def test_run_deck_framing(device_run):
    lines = (device_run[0] / "deck.sp").read_text().splitlines()
    assert (lines[0], lines[-1], ".temp 27" in lines, ".param vdd=1.8" in lines) == ("tanvo tt", ".end", True, True)


def test_run_spiceinit(device_run):
    assert (device_run[0] / ".spiceinit").read_text().splitlines() == list(SPICEINIT)


def test_run_without_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        run(ONE_DEVICE, tmp_path / "run", TT)


def test_run_non_zero_exit(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo 'idd = 1.0e-3'\nexit 3\n"))
    with pytest.raises(SpiceError, match="exited with 3"):
        run("", tmp_path / "run", TT)


def test_run_error_names_deck_and_log(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo 'Error: no such vector'\n"))
    folder = tmp_path / "run"
    with pytest.raises(SpiceError) as caught:
        run("", folder, TT)
    assert (caught.value.deck, caught.value.log) == (folder / "deck.sp", folder / "deck.log")


def test_run_without_figures(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo 'Circuit: tanvo tt'\n"))
    with pytest.raises(SpiceError, match="no figures"):
        run("", tmp_path / "run", TT)


def test_run_starts_ngspice_in_its_folder(tmp_path, monkeypatch):
    script = '[ "$SPICE_USERINIT_DIR" = "$PWD" ] && [ "$2" = deck.sp ] && [ -f .spiceinit ] && echo "here = 1"\n'
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", script))
    assert run("", tmp_path / "run", TT) == {"here": 1.0}


def test_run_with_seed_takes_mismatch_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo 'idd = 1.0e-3'\n"))
    run("", tmp_path / "run", TT, seed=7)
    lines = (tmp_path / "run" / "deck.sp").read_text().splitlines()
    assert (".option seed=7" in lines, ".param MC_MM_SWITCH=1" in lines) == (True, True)


def test_run_many_keeps_job_order(tmp_path, monkeypatch):
    script = "sed -n 's/^\\.param k=\\(.*\\)$/k = \\1/p' deck.sp\n"
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", script))
    jobs = [Job(f".param k={k}", tmp_path / f"job{k}", TT) for k in (3, 1, 2)]
    assert [result["k"] for result in run_many(jobs, workers=2)] == [3.0, 1.0, 2.0]


@pytest.mark.parametrize("order, first", [((1, 3, 2), 3), ((1, 2, 3), 2)])
def test_run_many_raises_the_first_failure_in_job_order(tmp_path, monkeypatch, order, first):
    script = "sed -n 's/^\\.param k=\\([23]\\)$/Error: k is \\1/p' deck.sp\necho 'k = 1'\n"
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", script))
    jobs = [Job(f".param k={k}", tmp_path / f"job{k}", TT) for k in order]
    with pytest.raises(SpiceError, match=f"k is {first}; 1 more job failed"):
        run_many(jobs, workers=3)


def test_run_many_one_folder_per_job(tmp_path):
    with pytest.raises(ValueError, match="own folder"):
        run_many([Job("", tmp_path / "same", TT), Job("", tmp_path / "same", TT)])


def test_run_many_needs_a_worker(tmp_path):
    with pytest.raises(ValueError, match="workers"):
        run_many([Job("", tmp_path / "one", TT)], workers=0)


def test_bench_body_drops_title_and_end():
    body = bench_body(CASES / "benches" / "divider.sp", [CASES / "cells" / "divider.spice"]).splitlines()
    assert ("divider at half the supply" in body, ".end" in body, "this line follows .end" in body) == (
        False, False, False)


def test_bench_body_includes_the_cells():
    cell = CASES / "cells" / "divider.spice"
    body = bench_body(CASES / "benches" / "divider.sp", [cell]).splitlines()
    assert [line for line in body if line.startswith(".include")] == [f'.include "{cell.resolve()}"']


def test_bench_body_leaves_out_the_bench_models():
    body = bench_body(CASES / "benches" / "divider.sp", [CASES / "cells" / "divider.spice"])
    assert ".lib" not in body


def test_bench_body_runs_on_the_schematic(tmp_path):
    body = bench_body(CASES / "benches" / "divider.sp", [CASES / "cells" / "divider.spice"])
    assert run(body, tmp_path / "divider", TT)["v(mid)"] == pytest.approx(0.9)


def test_bench_body_missing_bench(tmp_path):
    with pytest.raises(SpiceError, match="cannot read bench"):
        bench_body(tmp_path / "absent.sp", [])


def test_bench_body_missing_cell(tmp_path):
    with pytest.raises(SpiceError, match="does not exist"):
        bench_body(CASES / "benches" / "divider.sp", [tmp_path / "absent.spice"])
