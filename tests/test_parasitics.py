import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from tanvo import kit, parasitics, spice
from tanvo.parasitics import ParasiticsError, read, reduce, resistances

CASES = Path(__file__).parent / "cases" / "parasitics"
ROOT = Path(__file__).parent.parent


def extractions():
    return read((CASES / "resistance.spice").read_text()), read((CASES / "lumped.spice").read_text())


def total(capacitors, net=None):
    return sum(farads for a, b, farads in capacitors if net is None or net in (a.split(".")[0], b.split(".")[0]))


def test_read_keeps_the_floating_capacitors_apart():
    extraction, lumped = extractions()
    assert extraction.ports == ["VDD", "VSS", "IN", "OUT"]
    assert len(extraction.devices) == 2 and len(extraction.resistors) == 11
    assert extraction.capacitors == [("IN", "OUT", pytest.approx(0.4e-15))]
    assert [a for a, _, _ in extraction.floating] == ["IN.n0", "IN.n1", "VSS.n0"]
    assert total(lumped.capacitors + lumped.floating) == pytest.approx(20e-15)


def test_reduction_lumps_the_supplies_and_keeps_the_signal_resistance():
    extraction, lumped = extractions()
    reduced, count, largest = reduce(extraction, lumped, ["VDD", "VSS"])
    assert count == 2 and largest == pytest.approx(10e-15 / (1 / 30 + 1 / 30 + 1 / 40))
    assert [nodes for _, nodes in reduced.devices] == [
        ["OUT.t0", "IN.t0", "VSS", "VSS"],
        ["OUT.t1", "IN.t1", "VDD", "VDD"],
    ]

    # IN.n0 and IN.n1 go; 10 + 20 + 30 and 10 + 20 + 40 ohm remain
    graph = parasitics.conductance_graph(reduced.resistors, set())
    assert not {"IN.n0", "IN.n1"} & set(graph)
    found = resistances(graph, {"IN", "IN.t0", "IN.t1", "OUT", "OUT.t0", "OUT.t1"})
    assert found["IN.t0"] == pytest.approx(60) and found["IN.t1"] == pytest.approx(70)
    assert found["OUT.t0"] == pytest.approx(5)


def test_capacitance_is_that_of_the_lumped_extraction():
    extraction, lumped = extractions()
    reduced, _, _ = reduce(extraction, lumped, ["VDD", "VSS"])
    assert total(reduced.capacitors) == pytest.approx(20e-15)
    assert total(reduced.capacitors, "IN") == pytest.approx(14e-15)

    # the coupling between two signal nets stays at their main nodes
    assert ("IN", "OUT", pytest.approx(2e-15)) in reduced.capacitors

    # IN's 12 fF to the supplies is spread 1:3 and then shared among the terminals by conductance
    to_supplies = {a: farads for a, b, farads in reduced.capacitors if b in ("VDD", "VSS") and a.startswith("IN")}
    assert sum(to_supplies.values()) == pytest.approx(12e-15)
    assert set(to_supplies) == {"IN", "IN.t0", "IN.t1"}
    assert to_supplies["IN.t0"] > to_supplies["IN.t1"] > 0


def test_full_reduction_keeps_every_resistor():
    extraction, lumped = extractions()
    reduced, count, _ = reduce(extraction, lumped, ["VDD", "VSS"], lump=False, most_neighbours=0)
    assert count == 0 and len(reduced.resistors) == 11
    assert total(reduced.capacitors) == pytest.approx(20e-15)


@pytest.mark.parametrize("factor, eliminated", [(0.99, 0), (1.01, 1)], ids=["just below", "just above"])
def test_time_constant_limit(factor, eliminated):
    # IN.n0 goes first with 1 fF to VDD and 2 fF to VSS on 0.1 + 0.05 S, 20 fs, and IN.n1 then holds 109 fs
    extraction, lumped = extractions()
    _, count, _ = reduce(extraction, lumped, ["VDD", "VSS"], time_constant=factor * 20e-15)
    assert count == eliminated


@pytest.mark.parametrize("most, eliminated", [(2, 1), (3, 2)])
def test_neighbour_limit(most, eliminated):
    # after IN.n0, IN.n1 has three neighbours: IN, IN.t0 and IN.t1
    extraction, lumped = extractions()
    _, count, _ = reduce(extraction, lumped, ["VDD", "VSS"], most_neighbours=most)
    assert count == eliminated


def test_written_netlist_uses_piece_names():
    extraction, lumped = extractions()
    reduced, _, _ = reduce(extraction, lumped, ["VDD", "VSS"])
    text = parasitics.write(reduced, "pair", "a test")
    assert text.splitlines()[1] == ".subckt pair VDD VSS IN OUT"
    assert "X0 OUT__t0 IN__t0 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29" in text
    assert "." not in "".join(line.split()[1] + line.split()[2] for line in text.splitlines() if line[:2] == "Rw")
    assert text.rstrip().endswith(".ends")


@pytest.mark.parametrize(
    "change, reason",
    [
        (("R4 OUT OUT.t0 5", "R4 OUT OUT.t0 5 ohm"), "cannot read 'R4 OUT OUT.t0 5 ohm'"),
        (("R4 OUT OUT.t0 5", "R4 OUT OUT.t0 5x"), "cannot read the value '5x'"),
        (("R4 OUT OUT.t0 5", "R4 OUT OUT.t0 0"), "resistor R4 of 0 ohm"),
        (("R4 OUT OUT.t0 5", "R4 OUT IN.t0 5"), "joins OUT and IN.t0 of two nets"),
        ((".ends", ""), "has no .ends"),
        ((".ends", ".ends\n.subckt other A\n.ends"), "a second subcircuit"),
        (("C0 IN OUT 0.4f", "V0 IN OUT 1"), "cannot read 'V0 IN OUT 1'"),
    ],
    ids=["unit word", "garbled value", "zero resistor", "two nets", "no ends", "second subcircuit", "source"],
)
def test_garbled_extraction_fails(change, reason):
    text = (CASES / "resistance.spice").read_text().replace(*change)
    with pytest.raises(ParasiticsError, match=reason):
        reduce(read(text), read((CASES / "lumped.spice").read_text()), ["VDD", "VSS"])


def test_lumped_extraction_must_be_lumped():
    extraction, _ = extractions()
    lumped = read((CASES / "lumped.spice").read_text().replace("C0 IN OUT 2f", "C0 IN.n0 OUT 2f"))
    with pytest.raises(ParasiticsError, match="capacitor on IN.n0"):
        reduce(extraction, lumped, ["VDD", "VSS"])


def test_extractions_of_two_layouts_are_refused():
    extraction, _ = extractions()
    lumped = read((CASES / "lumped.spice").read_text().replace("X1 OUT IN VDD VDD", "X1 OUT IN VDD VDD x\nX2 OUT IN VDD VDD"))
    with pytest.raises(ParasiticsError, match="differ in ports or devices"):
        reduce(extraction, lumped, ["VDD", "VSS"])


def test_command_writes_and_reports(tmp_path):
    output = tmp_path / "pair.spice"
    status = parasitics.main(
        [str(CASES / "resistance.spice"), str(CASES / "lumped.spice"), "pair", str(output), "--supplies", "VDD", "VSS"]
    )
    assert status == 0 and read(output.read_text()).cell == "pair"


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    status = parasitics.main(
        [str(tmp_path / "none.spice"), str(CASES / "lumped.spice"), "pair", str(tmp_path / "out.spice"), "--supplies", "VDD"]
    )
    assert status == 1 and "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_planted_weak_mesh_is_caught(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    copy = tmp_path / "tanvo" / "parasitics.py"
    copy.parent.mkdir()
    shutil.copy(ROOT / "tanvo" / "parasitics.py", copy)
    subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / "weak_mesh.patch")], cwd=tmp_path, check=True)
    spec = importlib.util.spec_from_file_location("planted_parasitics", copy)
    planted = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(planted)

    extraction = planted.read((CASES / "resistance.spice").read_text())
    lumped = planted.read((CASES / "lumped.spice").read_text())
    with pytest.raises(planted.ParasiticsError, match="moves the resistance to IN.t"):
        planted.reduce(extraction, lumped, ["VDD", "VSS"])


@pytest.mark.parametrize("process, factor", [("tt", 1.0), ("ss", parasitics.WELL_SLOW)])
def test_well_junction_against_the_kit_diode(process, factor, tmp_path):
    corner = kit.Corner(name=process, process=process, vdd=1.8, temp=27.0)
    body = "\n".join([
        "vn n 0 dc 1.8",
        "vp p 0 dc 0.6 ac 1",
        "x1 p n sky130_fd_pr__model__parasitic__diode_pw2dn area=205.816 perim=64.87",
        ".control",
        "ac lin 1 1e6 1e6",
        "let c_ff = abs(imag(i(vp)))/(2*pi*1e6)*1e15",
        "print c_ff",
        ".endc",
    ]) + "\n"
    simulated = spice.run(body, tmp_path, corner)["c_ff"]
    assert factor * parasitics.well_capacitance(205.816, 64.87) * 1e15 == pytest.approx(simulated, rel=0.02)


def test_wells_add_the_slow_junction_less_the_magic_share():
    found = parasitics.wells("OUTN VDD 205.816 64.870\n\nOUTP VDD 100 40\n", ["VDD", "VSS", "OUTP", "OUTN"])
    assert [(a, b) for a, b, _ in found] == [("OUTN", "VDD"), ("OUTP", "VDD")]
    slow = parasitics.WELL_SLOW * parasitics.well_capacitance(205.816, 64.87)
    assert found[0][2] == pytest.approx(slow - 120e-18 * 205.816)
    assert found[0][2] == pytest.approx(62.9e-15, rel=0.01)


def test_no_wells_add_nothing():
    assert parasitics.wells("", ["VDD"]) == []


@pytest.mark.parametrize("line, reason", [
    ("OUTN VDD 205.8", "cannot read"),
    ("OUTN VDD area 64.87", "cannot read"),
    ("OUTX VDD 205.8 64.87", "OUTX is no port"),
    ("OUTN VDD 0 64.87", "a p-well of 0 um2"),
    ("OUTN VDD 205.8 -1", "a p-well of 205.8 um2 and -1 um"),
])
def test_garbled_wells_fail(line, reason):
    with pytest.raises(ParasiticsError, match=reason):
        parasitics.wells(line + "\n", ["VDD", "OUTN"])


def test_command_fails_on_a_missing_wells_file(tmp_path, capsys):
    output = tmp_path / "pair.spice"
    status = parasitics.main(
        [str(CASES / "resistance.spice"), str(CASES / "lumped.spice"), "pair", str(output), "--supplies", "VDD", "VSS",
         "--wells", str(tmp_path / "pair.wells")]
    )
    assert status == 1 and "cannot read" in capsys.readouterr().err
    assert not output.exists()


def test_command_names_a_garbled_wells_file(tmp_path, capsys):
    garbled = tmp_path / "pair.wells"
    garbled.write_text("OUT VDD 12.5\n")
    status = parasitics.main(
        [str(CASES / "resistance.spice"), str(CASES / "lumped.spice"), "pair", str(tmp_path / "pair.spice"),
         "--supplies", "VDD", "VSS", "--wells", str(garbled)]
    )
    assert status == 1 and f"{garbled}: line 1: cannot read" in capsys.readouterr().err
