import re
import shutil
from pathlib import Path

import pytest

from tanvo import cli, netlist
from tanvo.sizes import SizesError

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "sizes.toml"


def variant(tmp_path, old, new):
    text = SIZES.read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def with_value(tmp_path, part, role, key, value, source=SIZES):
    """A sizes file with one key of one role set to a new value."""
    text = source.read_text()
    block = re.search(rf"^\[stage1\.{part}\.{role}\]\n(.*?)(?:\n\n|\Z)", text, re.S | re.M)
    assert block, role
    body = re.sub(rf"^{key} = .*$", f"{key} = {value}", block[1], flags=re.M)
    path = tmp_path / "sizes.toml"
    path.write_text(text[: block.start(1)] + body + text[block.end(1) :])
    return path


def status(argv, capsys):
    code = cli.main(argv)
    return code, capsys.readouterr().err


def test_committed_netlist_is_the_generated_one():
    for cell in netlist.CELLS:
        assert (ROOT / "cells" / f"{cell}.spice").read_text() == netlist.text(cell, "design/sizes.toml")


def test_check_passes_on_the_committed_netlists(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert status(["netlist", "--check"], capsys)[0] == 0


def test_check_fails_on_a_stale_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    stale = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", stale)
    path = stale / "vga_stage1.spice"
    path.write_text(re.sub(r"^(XM1A .* l=)(\S+)", r"\g<1>9", path.read_text(), count=1, flags=re.M))
    code, message = status(["netlist", "--check", "--out", str(stale)], capsys)
    assert code == 1 and "differs" in message


def test_every_role_is_used():
    for section, circuit in netlist.CELLS.values():
        for part, roles in netlist.SCHEMA[section].items():
            if part == "scalars":
                continue
            used = {entry[1] for entry in circuit[part]}
            assert used == set(roles), part


def test_instance_names_are_unique():
    for _, circuit in netlist.CELLS.values():
        names = [entry[0] for part in circuit.values() for entry in part]
        assert len(names) == len(set(names))


def test_device_line_carries_the_sizes_and_junctions(tmp_path):
    path = with_value(tmp_path, "device", "input", "w", "8.0")
    path = with_value(tmp_path, "device", "input", "nf", "4", source=path)
    text = netlist.text("vga_stage1", path)
    # four fingers of 2 um: two drain strips and three source strips of 0.29 um
    assert re.search(r"^XM1A OUTN INP SA VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=\S+ nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74$", text, re.M)


def test_no_multiplier_on_any_instance():
    for cell in netlist.CELLS:
        assert not re.search(r"\bm=", netlist.text(cell, SIZES))


def strips(tmp_path, count):
    path = variant(tmp_path, "[post]\ndegeneration_strips = 2\n", f"[post]\ndegeneration_strips = {count}\n")
    return re.findall(r"^X(RD\d+) SA SB VSS sky130_fd_pr__res_high_po_0p35 l=\S+$", netlist.text("vga_post", path), re.M)


def test_degeneration_is_drawn_as_the_counted_strips(tmp_path):
    assert strips(tmp_path, 3) == ["RD1", "RD2", "RD3"]
    assert strips(tmp_path, 1) == ["RD1"]


def test_degeneration_strips_below_one_fail(tmp_path):
    with pytest.raises(SizesError, match="below the least allowed 1") as caught:
        strips(tmp_path, 0)
    assert caught.value.key == "post.degeneration_strips"


def test_missing_sizes_file(tmp_path, capsys):
    code, message = status(["netlist", "--sizes", str(tmp_path / "none.toml"), "--out", str(tmp_path)], capsys)
    assert code == 1 and "no such file" in message


def test_garbled_toml(tmp_path, capsys):
    path = variant(tmp_path, "[stage1.device.input]", "[stage1.device.input")
    code, message = status(["netlist", "--sizes", str(path), "--out", str(tmp_path)], capsys)
    assert code == 1 and "not valid TOML" in message


def test_unknown_key(tmp_path):
    path = variant(tmp_path, "[stage1.device.input]\n", "[stage1.device.input]\nfingers = 4\n")
    with pytest.raises(SizesError, match="unknown key") as caught:
        netlist.text("vga_stage1", path)
    assert caught.value.key == "stage1.device.input.fingers"


def test_unknown_role(tmp_path):
    path = variant(tmp_path, "[stage1.device.input]", "[stage1.device.inputs]")
    with pytest.raises(SizesError, match="unknown device role"):
        netlist.text("vga_stage1", path)


def test_finger_width_just_below_the_minimum(tmp_path, capsys):
    path = with_value(tmp_path, "device", "input", "nf", "4")
    path = with_value(tmp_path, "device", "input", "w", "1.676", source=path)
    code, message = status(["netlist", "--sizes", str(path), "--out", str(tmp_path)], capsys)
    assert code == 1 and "finger width 0.419 um is below the kit minimum 0.42 um" in message


def test_finger_width_at_the_minimum_passes(tmp_path):
    path = with_value(tmp_path, "device", "input", "nf", "4")
    path = with_value(tmp_path, "device", "input", "w", "1.68", source=path)
    assert re.search(r"^XM1A .* w=1.68 l=\S+ nf=4 ", netlist.text("vga_stage1", path), re.M)


def test_length_just_below_the_minimum(tmp_path, capsys):
    path = with_value(tmp_path, "device", "bypass", "l", "0.149")
    code, message = status(["netlist", "--sizes", str(path), "--out", str(tmp_path)], capsys)
    assert code == 1 and "length 0.149 um is below the kit minimum 0.15 um" in message


def test_resistor_just_below_its_drawn_minimum(tmp_path):
    path = with_value(tmp_path, "resistor", "follower", "l", "0.509")
    with pytest.raises(SizesError, match="below 0.51 um, the least that the kit's generator draws clean"):
        netlist.text("vga_stage1", path)


def test_resistor_at_its_drawn_minimum_passes(tmp_path):
    path = with_value(tmp_path, "resistor", "follower", "l", "0.51")
    assert re.search(r"^XRFA FA GA VSS sky130_fd_pr__res_high_po_0p35 l=0.51$", netlist.text("vga_stage1", path), re.M)


def test_resistor_just_below_the_minimum_length(tmp_path):
    path = with_value(tmp_path, "resistor", "follower", "l", "0.499")
    with pytest.raises(SizesError, match="below the kit minimum 0.5 um"):
        netlist.text("vga_stage1", path)


def test_model_a_role_may_not_take(tmp_path):
    path = with_value(tmp_path, "device", "input", "model", '"pfet_01v8"')
    with pytest.raises(SizesError, match="not allowed for this role"):
        netlist.text("vga_stage1", path)


def test_kit_that_is_not_there(tmp_path, capsys):
    path = variant(tmp_path, 'kit = "sky130A"', 'kit = "nokit"')
    code, message = status(["netlist", "--sizes", str(path), "--out", str(tmp_path)], capsys)
    assert code == 1 and "no kit 'nokit'" in message
