import cmath
import math
from pathlib import Path

import pytest

from tanvo import bench, cli, loopbench, spice
from tanvo.bench import BenchError
from tanvo.loopgain import LoopError, Setting, read_data, return_ratio, setting, split, summary, sweep, worst

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loopgain"
STAGE1 = ROOT / "cells" / "vga_stage1.spice"
# the first sizing, whose level loop peaks by 8 dB at ss_cold, so that a wrong T shows
FIRST = CASES / "stage1_first.spice"

# the known loop's parameters, as in known.sp
A0, P1, P2, RS, RL, CL = 1000.0, 1e3, 1e6, 10e3, 20e3, 1e-12


def known_ratio(frequency):
    s = 2j * math.pi * frequency
    gain = A0 / ((1 + s / (2 * math.pi * P1)) * (1 + s / (2 * math.pi * P2)))
    load = RL / (1 + s * RL * CL)
    return gain * load / (RS + load)


def solve(function, low, high):
    """The frequency between low and high where function changes sign, by bisection in log f."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def with_parameters(path, *lines):
    text = Path(path).read_text()
    head, _, _ = text.rstrip().rpartition("\n.end")
    return head + "\n" + "".join(line + "\n" for line in lines) + ".end\n"


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known")
    values = spice.run_deck(with_parameters(CASES / "known.sp"), folder)
    return folder, values


def test_known_loop_return_ratio_over_the_sweep(known):
    folder, _ = known
    frequencies, (drive, load) = read_data(folder / "known_v_00", ["v(known_drive)", "v(known_load)"])
    _, (current,) = read_data(folder / "known_i_00", ["i(vknown)"])
    ratios = return_ratio(drive, load, current)
    # up to 100 MHz, where T is -96 dB; further up TvTi - 1 cancels to below the ten digits that wrdata keeps
    errors = [abs(ratio / known_ratio(frequency) - 1) for frequency, ratio in zip(frequencies, ratios) if frequency <= 1e8]
    assert len(errors) == 321 and max(errors) < 1e-5


def test_known_loop_injections_each_differ_from_the_return_ratio(known):
    folder, _ = known
    frequencies, (drive, load) = read_data(folder / "known_v_00", ["v(known_drive)", "v(known_load)"])
    _, (current,) = read_data(folder / "known_i_00", ["i(vknown)"])
    index = min(range(len(frequencies)), key=lambda index: abs(frequencies[index] - 1e6))
    ratio = known_ratio(frequencies[index])
    voltage_ratio = -drive[index] / load[index]
    into_load = -current[index]
    current_ratio = (1 - into_load) / into_load
    assert abs(voltage_ratio / ratio - 1) > 0.2 and abs(current_ratio / ratio - 1) > 0.2


def test_known_loop_phase_margin(known):
    folder, values = known
    found = sweep(values, folder, {"known": "cut"})["known"]
    assert len(found) == 1 and len(found[0].crossings) == 1
    crossing = solve(lambda frequency: abs(known_ratio(frequency)) - 1, 1e3, 1e8)
    margin = 180 + math.degrees(cmath.phase(known_ratio(crossing)))
    # 40 points a decade, interpolated in log f: 0.1 degree and 1% of the frequency
    assert found[0].crossings[0][1] == pytest.approx(margin, abs=0.1)
    assert found[0].crossings[0][0] == pytest.approx(crossing, rel=0.01)
    assert 55 < margin < 62


def test_known_loop_gain_margin(known):
    folder, values = known
    found = sweep(values, folder, {"known": "cut"})["known"][0]
    edge = solve(lambda frequency: known_ratio(frequency).imag, 1e6, 1e9)
    margin = -20 * math.log10(abs(known_ratio(edge)))
    assert len(found.gain_margins) == 1
    assert found.gain_margins[0][1] == pytest.approx(margin, abs=0.1)


def test_known_loop_with_positive_feedback_fails(tmp_path):
    values = spice.run_deck(with_parameters(CASES / "known.sp", ".param sense=-1"), tmp_path)
    with pytest.raises(LoopError, match="positive feedback"):
        sweep(values, tmp_path, {"known": "cut"})


def three_poles(gain, pole=1e6, points=40, decades=(2, 10)):
    frequencies = [10 ** (decades[0] + index / points) for index in range(points * (decades[1] - decades[0]) + 1)]
    return frequencies, [gain / (1 + 1j * frequency / pole) ** 3 for frequency in frequencies]


def test_three_equal_poles():
    # |T| = 1 where (1 + x^2)^1.5 = 4, and the phase reaches -180 degrees at x = sqrt(3), where |T| = 4/8
    found = setting(0.0, *three_poles(4.0))
    x = math.sqrt(4 ** (2 / 3) - 1)
    assert len(found.crossings) == 1
    assert found.crossings[0][1] == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.1)
    assert found.crossings[0][0] == pytest.approx(x * 1e6, rel=0.01)
    assert found.gain_margins[0][1] == pytest.approx(20 * math.log10(2), abs=0.05)
    assert found.gain_margins[0][0] == pytest.approx(math.sqrt(3) * 1e6, rel=0.01)


def test_every_crossing_counts():
    # half a volt per volt with a resonance of 4.5 at 1 MHz on top, so the loop rises through 0 dB and falls back
    def ratio(frequency):
        return 0.5 * (1 + 8 / (1 + 2j * (frequency / 1e6 - 1e6 / frequency)))

    frequencies = [10 ** (3 + index / 40) for index in range(241)]
    found = setting(0.0, frequencies, [ratio(frequency) for frequency in frequencies])
    rising = solve(lambda frequency: abs(ratio(frequency)) - 1, 1e4, 1e6)
    falling = solve(lambda frequency: abs(ratio(frequency)) - 1, 1e6, 1e8)
    assert [frequency for frequency, _ in found.crossings] == pytest.approx([rising, falling], rel=0.01)
    assert [margin for _, margin in found.crossings] == pytest.approx(
        [180 + math.degrees(cmath.phase(ratio(frequency))) for frequency in (rising, falling)], abs=0.5)


def test_a_loop_below_0_db_does_not_cross():
    found = setting(0.1, *three_poles(0.5))
    assert (found.crosses, found.crossings) == (False, ())
    assert found.largest_db == pytest.approx(20 * math.log10(0.5), abs=1e-3)


@pytest.mark.parametrize("start, fails", [(89.0, False), (91.0, True)])
def test_phase_at_the_lowest_frequency_just_either_side_of_90_degrees(start, fails):
    frequencies = [10 ** (index / 40) for index in range(241)]
    ratios = [10 * cmath.rect(1, math.radians(start)) / (1 + 1j * frequency / 1e3) for frequency in frequencies]
    if fails:
        with pytest.raises(LoopError, match="91 degrees of phase at 1 Hz: positive feedback"):
            setting(0.0, frequencies, ratios)
    else:
        assert setting(0.0, frequencies, ratios).crosses


def crossing(y, phase_margin, gain_margin):
    return Setting(y, ((1e6, phase_margin),), ((3e6, gain_margin),), 40.0, 1e10)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_phase_margin_in_either_order(order):
    settings = [crossing(-0.19, 52.0, 14.0), crossing(0.19, 38.0, 17.0)]
    found = worst([settings[index] for index in order])
    assert (found["pm_deg"], found["pm_y"]) == (38.0, 0.19)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_gain_margin_in_either_order(order):
    settings = [crossing(-0.19, 52.0, 9.0), crossing(0.19, 38.0, 17.0)]
    found = worst([settings[index] for index in order])
    assert (found["gm_db"], found["gm_y"]) == (9.0, -0.19)


def test_worst_of_several_crossings_in_one_setting():
    several = Setting(0.0, ((1e5, 70.0), (1e6, 31.0), (1e7, 48.0)), ((2e7, 12.0), (5e7, 8.0)), 30.0, 1e10)
    found = worst([crossing(-0.19, 40.0, 10.0), several])
    assert found == {"pm_deg": 31.0, "pm_y": 0.0, "gm_db": 8.0, "gm_y": 0.0}


def test_a_setting_that_does_not_cross_gives_no_margin():
    # its phase passes -180 degrees well below 0 dB, which is no gain margin of the loop
    quiet = Setting(-0.19, (), ((1e6, 3.0),), -3.0, 1e10)
    found = worst([quiet, crossing(0.19, 50.0, 12.0)])
    assert found == {"pm_deg": 50.0, "pm_y": 0.19, "gm_db": 12.0, "gm_y": 0.19}
    lines = summary({"level": [quiet, crossing(0.19, 50.0, 12.0)]})
    assert lines[0] == "level loop at y -0.190: does not cross 0 dB, largest loop gain -3.0 dB"


def test_a_loop_that_never_crosses_prints_no_figure():
    lines = summary({"share": [Setting(-0.19, (), (), -67.3, 1e10), Setting(0.19, (), (), -2.0, 1e10)]})
    assert worst([Setting(-0.19, (), (), -67.3, 1e10)]) == {}
    assert not any("=" in line for line in lines)
    assert lines[-1] == "share loop crosses 0 dB at no setting, so it has no margins and its rows fail"


def test_a_crossing_loop_whose_phase_stays_above_minus_180_has_no_gain_margin():
    lines = summary({"level": [Setting(0.0, ((1e6, 80.0),), (), 30.0, 1e10)]})
    assert "level_gm_db" not in "\n".join(lines) and "level_pm_deg = 80" in lines
    assert "gain margin row fails" in lines[-3]


def test_setting_lines_are_no_figures():
    lines = summary({"level": [crossing(-0.114, 22.5, 9.9)]})
    figures = [line for line in lines if "=" in line]
    assert figures == ["level_pm_deg = 22.5", "level_pm_y = -0.114", "level_gm_db = 9.9", "level_gm_y = -0.114"]


def cut(text, *nets, cell="level"):
    return {line.split()[0]: line for line in split(text, cell, list(nets)).splitlines()}


def test_split_schematic_spelling():
    lines = cut((CASES / "schematic.spice").read_text(), "NHD")
    assert lines[".subckt"] == ".subckt level_loop VDD VSS CMS VCM IB VSRC NHD_drive NHD_load"
    assert lines["XME2"].split()[1:5] == ["NHD_drive", "VCM", "TE", "VSS"]
    assert lines["XMEL2"].split()[1:5] == ["NHD_drive", "YE", "VDD", "VDD"]
    assert lines["XMHD"].split()[1:5] == ["VSRC", "NHD_load", "VDD", "VDD"]
    assert lines["XRZE"].split()[1:4] == ["NHD_load", "NZE", "VSS"]
    assert lines["XME1"] == "XME1 YE CMS TE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
    assert "XMB" not in lines and lines[".ends"] == ".ends level_loop"


def test_split_extracted_spelling():
    lines = cut((CASES / "extracted.spice").read_text(), "NHD", cell="LEVEL")
    assert lines[".subckt"] == ".subckt level_loop VDD VSS CMS VCM IB VSRC NHD_drive NHD_load"
    # a finger whose source is on the net, and one whose drain is
    assert lines["X2"].split()[1:4] == ["te", "VCM", "NHD_drive"]
    assert lines["X4"].split()[1] == "NHD_drive"
    assert lines["X5"].split()[1:4] == ["VDD", "NHD_load", "VSRC"]
    assert lines["X6"].startswith("X6 VSRC NHD_load VDD VDD sky130_fd_pr__pfet_01v8 ad=0.99")
    assert (lines["X7"].split()[2], lines["C0"].split()[2], lines["C1"].split()[1]) == ("NHD_load",) * 3
    assert lines["C2"] == "C2 CMS te 1.2e-16"


def test_split_extracted_with_resistance():
    lines = cut((CASES / "extracted_rc.spice").read_text(), "NHD")
    assert lines[".subckt"] == ".subckt level_loop VDD VSS CMS VCM IB VSRC NHD_drive NHD_load"
    assert lines["X2"].split()[1:4] == ["te", "VCM", "NHD_drive"]
    assert lines["X4"].split()[1] == "NHD_drive"

    # the wiring stays, joined to the load side where the drains and sources were
    assert lines["Rw0"].split()[1:3] == ["nhd", "NHD_load"]
    assert lines["Rw2"].split()[1:3] == ["NHD_load", "NHD_load"]
    assert lines["X5"].split()[1:4] == ["VDD", "nhd__t2", "VSRC"]
    assert lines["Rw4"] == "Rw4 nhd__n0 nhd__t2 8" and lines["Cw1"] == "Cw1 VDD nhd 2.02e-15"


def test_split_two_nets():
    lines = cut((CASES / "schematic.spice").read_text(), "NHD", "YE")
    assert lines[".subckt"].endswith(" VSRC NHD_drive NHD_load YE_drive YE_load")
    assert lines["XMEL1"].split()[1:5] == ["YE_drive", "YE_load", "VDD", "VDD"]
    assert lines["XMEL2"].split()[1:5] == ["NHD_drive", "YE_load", "VDD", "VDD"]


@pytest.mark.parametrize(
    "case, cell, nets, reason",
    [
        ("schematic", "level", ["NHD", "nhd"], "named twice"),
        ("schematic", "level", ["NSH"], "subcircuit level has no net NSH"),
        # NZE holds only the zero resistor and the capacitor
        ("schematic", "level", ["NZE"], "no transistor drain or source drives NZE"),
        # TE holds only drains and sources
        ("schematic", "level", ["TE"], "nothing loads TE"),
        ("extracted", "vga_stage1", ["nhd"], "no subcircuit vga_stage1"),
        ("schematic", "level", ["VSRC"], "VSRC is a port of level"),
    ],
    ids=["net named twice", "missing net", "no driver", "no load", "missing subcircuit", "port"],
)
def test_split_refuses(case, cell, nets, reason):
    with pytest.raises(LoopError, match=reason):
        split((CASES / f"{case}.spice").read_text(), cell, nets)


def test_split_refuses_a_source_on_the_net():
    text = (CASES / "schematic.spice").read_text().replace(".ends level", "VPROBE NHD NP 0\n.ends level")
    with pytest.raises(LoopError, match="VPROBE on NHD is neither a transistor nor a passive of the kit"):
        split(text, "level", ["NHD"])


def test_split_refuses_a_subcircuit_of_its_own_on_the_net():
    text = (CASES / "schematic.spice").read_text().replace(".ends level", "XB NHD VSS IB NB bias\n.ends level")
    with pytest.raises(LoopError, match="XB on NHD, an instance of bias, is neither"):
        split(text, "level", ["NHD"])


def test_split_refuses_a_taken_name():
    text = (CASES / "schematic.spice").read_text().replace(".ends level", "XRX NHD_load VSS VSS sky130_fd_pr__res_high_po_0p35 l=1\n.ends level")
    with pytest.raises(LoopError, match="already has a net NHD_load"):
        split(text, "level", ["NHD"])


def write(path, text):
    path.write_text(text)
    return path


def test_read_data_missing_file(tmp_path):
    with pytest.raises(LoopError, match="cannot read"):
        read_data(tmp_path / "level_v_00", ["v(level_drive)", "v(level_load)"])


HEAD = " frequency i(vlevel) i(vlevel)\n"
ROW = " 1.0e+00 -1.0e-03 2.0e-04\n"


@pytest.mark.parametrize(
    "text, reason",
    [
        (HEAD + ROW + " 2.0e+00 -1.0e-0x 2.0e-04\n", "line 3 is not 3 finite numbers"),
        (HEAD + ROW + " 2.0e+00 -1.0e-03\n", "line 3 is not 3 finite numbers"),
        (HEAD + " 1.0e+00 nan 2.0e-04\n 2.0e+00 -1.0e-03 2.0e-04\n", "line 2 is not 3 finite numbers"),
        (" frequency i(vshare) i(vshare)\n" + ROW + " 2.0e+00 -1.0e-03 2.0e-04\n", "not frequency i\\(vlevel\\) i\\(vlevel\\)"),
        (HEAD + " 2.0e+00 -1.0e-03 2.0e-04\n" + ROW, "does not rise"),
        (HEAD + ROW, "too few"),
    ],
    ids=["garbled number", "short row", "nan", "other vectors", "falling frequency", "one point"],
)
def test_read_data_refuses(tmp_path, text, reason):
    with pytest.raises(LoopError, match=reason):
        read_data(write(tmp_path / "level_i_00", text), ["i(vlevel)"])


def test_voltage_injection_must_be_1_v():
    with pytest.raises(LoopError, match="not 1 V"):
        return_ratio([-0.5 + 0j], [0.4 + 0j], [-1e-3 + 0j])


def test_a_missing_setting_fails(known):
    folder, values = known
    with pytest.raises(LoopError, match="printed 1 settings of y, not the 2"):
        sweep(values | {"loop_settings": 2.0}, folder, {"known": "cut"})


def test_an_unannounced_sweep_fails(known):
    folder, values = known
    with pytest.raises(LoopError, match="unstated"):
        sweep({key: value for key, value in values.items() if key != "loop_settings"}, folder, {"known": "cut"})


def test_a_missing_data_file_fails(known, tmp_path):
    folder, values = known
    (tmp_path / "known_v_00").write_text((folder / "known_v_00").read_text())
    with pytest.raises(LoopError, match="cannot read .*known_i_00"):
        sweep(values, tmp_path, {"known": "cut"})


def signoff_environment(monkeypatch, tmp_path, netlist):
    header = write(tmp_path / "header.spice", "* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.chdir(ROOT)


def test_command_needs_the_sign_off_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert loopbench.main(["stage1"]) == 2
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_command_refuses_a_netlist_without_the_cell(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, CASES / "schematic.spice")
    assert loopbench.main(["stage1"]) == 1
    assert capsys.readouterr().err == "tanvo.loopbench: the netlist has no subcircuit vga_stage1\n"


def test_command_refuses_a_netlist_without_the_net(monkeypatch, tmp_path, capsys):
    netlist = write(tmp_path / "cells.spice", STAGE1.read_text().replace("NHD", "NHX"))
    signoff_environment(monkeypatch, tmp_path, netlist)
    assert loopbench.main(["stage1"]) == 1
    assert capsys.readouterr().err == "tanvo.loopbench: subcircuit vga_stage1 has no net NHD\n"


def test_command_fails_on_a_failed_simulation(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path, STAGE1)

    def failed(source, folder, post=None):
        raise spice.SpiceError("ngspice reported, on log line 9: Error: no such vector")

    monkeypatch.setattr(spice, "run_deck", failed)
    assert loopbench.main(["stage1"]) == 1
    assert "no such vector" in capsys.readouterr().err


def test_command_fails_on_garbled_data(monkeypatch, tmp_path, capsys, known):
    folder, _ = known
    signoff_environment(monkeypatch, tmp_path, STAGE1)

    def garbled(source, run_folder, post=None):
        for loop in ("level", "share"):
            write(run_folder / f"{loop}_v_00", " frequency v(x) v(x)\n 1 2 3\n")
            write(run_folder / f"{loop}_i_00", (folder / "known_i_00").read_text())
        return {"loop_settings": 1.0, "y_00": 0.0}

    monkeypatch.setattr(spice, "run_deck", garbled)
    assert loopbench.main(["stage1"]) == 1
    assert "not frequency v(level_drive)" in capsys.readouterr().err


def test_bench_deck_cuts_both_loops(tmp_path):
    body = loopbench.bench_body(loopbench.entry("stage1"), [STAGE1], tmp_path)
    copy = (tmp_path / "vga_stage1_loop.spice").read_text()
    assert copy.splitlines()[0].endswith(" VCM NHD_drive NHD_load NSH_drive NSH_load")
    assert f'.include "{STAGE1}"' in body and f'.include "{tmp_path / "vga_stage1_loop.spice"}"' in body


def test_bench_sweeps_eleven_settings_on_the_schematic(tmp_path):
    found = loopbench.run("stage1", ["tt"], tmp_path, workers=1)["tt"]
    assert list(found) == ["level", "share"]
    for settings in found.values():
        assert [setting.y for setting in settings] == pytest.approx([-0.19 + index * 0.038 for index in range(11)])
    assert all(setting.crosses for setting in found["level"])


def test_block_without_a_loop_bench(monkeypatch):
    monkeypatch.setitem(bench.BENCHES, "stage9", {"cells": [], "benches": []})
    with pytest.raises(BenchError, match="stage9 has no loop-gain bench"):
        loopbench.entry("stage9")


def test_loop_command_table(monkeypatch, capsys):
    found = {"ss_cold": {"level": [crossing(-0.114, 22.5, 9.9)], "share": [Setting(-0.19, (), (), -67.3, 1e10)]}}
    monkeypatch.setattr(loopbench, "run", lambda *arguments: found)
    assert cli.main(["loop", "stage1", "--corner", "ss_cold"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "level  -0.114  1              22.5               9.9 at 3 MHz" in lines
    assert "share  -0.190  does not cross 0 dB, largest loop gain -67.3 dB" in lines
    assert lines[-2:] == [
        "ss_cold   level  22.5 deg at -0.114   9.9 dB at -0.114     -",
        "ss_cold   share  none                 none                 -0.190",
    ]


def test_loop_command_table_widens_for_a_long_loop_name(monkeypatch, capsys):
    found = {"tt": {"cmfb": [crossing(0.0, 64.1, 18.1)], "reference": [crossing(0.0, 66.4, 18.3)]}}
    monkeypatch.setattr(loopbench, "run", lambda *arguments: found)
    assert cli.main(["loop", "post", "--corner", "tt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "reference +0.000  1              66.4               18.3 at 3 MHz" in lines
    assert lines[-2:] == [
        "tt        cmfb      64.1 deg at +0.000   18.1 dB at +0.000    -",
        "tt        reference 66.4 deg at +0.000   18.3 dB at +0.000    -",
    ]


def peaking(frequencies, response):
    """(largest gain over the gain at the lowest frequency in dB, its frequency)."""
    gains = [20 * math.log10(abs(value)) for value in response]
    top = max(range(len(gains)), key=gains.__getitem__)
    return gains[top] - gains[0], frequencies[top]


@pytest.fixture(scope="module")
def closed_loop(tmp_path_factory):
    # ss_cold at y = -0.114, where the review found the first sizing's least margin
    corner = bench.corners(["ss_cold"])[0]
    folder = tmp_path_factory.mktemp("closed")
    entry = loopbench.entry("stage1")
    body = loopbench.bench_body(entry, [FIRST], folder / "loop") + ".param loop_first=2 loop_last=2\n"
    values = spice.run(body, folder / "loop", corner)
    level = sweep(values, folder / "loop", entry["nets"])["level"]
    frequencies, (drive, load) = read_data(folder / "loop" / "level_v_02", ["v(level_drive)", "v(level_load)"])
    _, (current,) = read_data(folder / "loop" / "level_i_02", ["i(vlevel)"])
    ratios = return_ratio(drive, load, current)

    direct = spice.run(spice.bench_body(CASES / "closed_level.sp", [FIRST]), folder / "direct", corner)
    closed_frequencies, (sensed, plus, minus) = read_data(folder / "direct" / "closed", ["v(xdut.cms)", "v(outp)", "v(outn)"])
    assert closed_frequencies == frequencies
    assert (level[0].y, direct["y_closed"]) == pytest.approx((-0.114, -0.114))
    output = [(high + low) / 2 for high, low in zip(plus, minus)]
    return frequencies, ratios, sensed, output


# the closed loop's peaking from T within 2 dB of the direct run, at a frequency within 10%;
# T scaled by 2 or 1/2, or of the other sign, puts it 6 to 13 dB away at this point
PEAKING_DB = 2.0
PEAK_FREQUENCY = 0.1


def predicted(frequencies, ratios, scale=1.0):
    return peaking(frequencies, [scale * ratio / (1 + scale * ratio) for ratio in ratios])


def test_level_loop_predicts_the_closed_loop_peaking(closed_loop):
    frequencies, ratios, sensed, _ = closed_loop
    expected, where = peaking(frequencies, sensed)
    found, found_where = predicted(frequencies, ratios)
    assert found == pytest.approx(expected, abs=PEAKING_DB)
    assert found_where == pytest.approx(where, rel=PEAK_FREQUENCY)


def test_output_common_mode_follows_the_sensed_one(closed_loop):
    frequencies, ratios, _, output = closed_loop
    expected, where = peaking(frequencies, output)
    found, found_where = predicted(frequencies, ratios)
    assert found == pytest.approx(expected, abs=PEAKING_DB)
    assert found_where == pytest.approx(where, rel=PEAK_FREQUENCY)


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_peaking_tolerance_catches_a_wrong_loop_gain(closed_loop, scale):
    frequencies, ratios, sensed, _ = closed_loop
    expected, _ = peaking(frequencies, sensed)
    assert abs(predicted(frequencies, ratios, scale)[0] - expected) > 2 * PEAKING_DB
