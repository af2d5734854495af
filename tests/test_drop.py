from pathlib import Path

import pytest

from tanvo import drop
from tanvo.drop import DropError, drops, read_raw

CASES = Path(__file__).parent / "cases" / "drop"


def raw():
    # an ASCII rawfile, kept under another name since the repository ignores *.raw
    return (CASES / "operating_point.txt").read_text()


def test_largest_drop_of_each_supply():
    found = drops(read_raw(raw()), "xdut", {"VDD": "vdd", "VSS": "0"})
    assert found["VDD"] == (pytest.approx(4.5e-3), "xdut.vdd__t1")
    assert found["VSS"] == (pytest.approx(3.4e-3), "xdut.vss__n3")


@pytest.mark.parametrize("first, second", [("1.797", "1.7955"), ("1.7955", "1.797")], ids=["later", "earlier"])
def test_largest_is_found_in_either_order(first, second):
    text = raw().replace("1.797000000000000e+00", "A").replace("1.795500000000000e+00", "B")
    text = text.replace("A", first).replace("B", second)
    volts, _ = drops(read_raw(text), "xdut", {"VDD": "vdd"})["VDD"]
    assert volts == pytest.approx(4.5e-3)


def test_other_instances_and_nets_are_left_out():
    # xload's 100 mV and the net vddx, whose name only begins like the supply's, are not xdut's VDD
    volts, node = drops(read_raw(raw()), "xdut", {"VDD": "vdd"})["VDD"]
    assert node.startswith("xdut.vdd__") and volts < 0.01


@pytest.mark.parametrize(
    "change, reason",
    [
        (("No. Variables: 8", "No. Variables: 9"), "cannot be read"),
        (("\t3.400000000000000e-03", "\tnan3"), "cannot be read"),
        (("Flags: real", "Flags: complex"), "not one real operating point"),
        (("Values:", "Vals:"), "cannot be read"),
        (("\t1.000000000000000e+00\n", ""), "7 values for 8 variables"),
    ],
    ids=["count", "garbled value", "complex", "no values", "short"],
)
def test_garbled_rawfile_fails(change, reason):
    with pytest.raises(DropError, match=reason):
        drops(read_raw(raw().replace(*change)), "xdut", {"VDD": "vdd"})


def test_lumped_supply_fails():
    with pytest.raises(DropError, match="xload has no pieces of VSS"):
        drops(read_raw(raw()), "xload", {"VSS": "0"})


def test_unknown_feed_fails():
    with pytest.raises(DropError, match="no node vddl"):
        drops(read_raw(raw()), "xdut", {"VDD": "vddl"})


def test_command_prints_figures(monkeypatch, tmp_path, capsys):
    (tmp_path / "operating_point.raw").write_text(raw())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert drop.main(["xdut", "VDD=vdd", "VSS=0"]) == 0
    printed = capsys.readouterr().out
    assert "vdd_drop_mv = 4.5\n" in printed and "vss_drop_mv = 3.4\n" in printed


def test_command_fails_without_a_rawfile(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert drop.main(["xdut", "VDD=vdd"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_feed_must_name_both_sides():
    with pytest.raises(SystemExit):
        drop.main(["xdut", "VDD"])


def test_command_needs_the_run_folder(monkeypatch, tmp_path, capsys):
    (tmp_path / "operating_point.raw").write_text(raw())
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert drop.main(["xdut", "VDD=vdd"]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
