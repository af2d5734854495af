import re
from pathlib import Path

import pytest

from tanvo.kit import MODELS, Corner, Kit, KitError, corners, model_lines

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "vga.limits.toml"

MAGIC_KEYS = {"l_min": "lmin", "w_min": "wmin", "l_max": "lmax", "w_max": "wmax"}


@pytest.fixture(scope="module")
def sky130():
    return Kit("sky130A")


def corner(name="tt", process="tt", res="typical", cap="typical"):
    return Corner(name, process, 1.8, 27.0, res, cap)


def magic_row(sky130, name):
    defaults = sky130.magic_defaults(name)
    limits = {key: float(defaults[key]) if key in defaults else None for key in MAGIC_KEYS.values()}
    return defaults["class"], limits


def table_row(name):
    model = MODELS[name]
    limits = {key: getattr(model, field) for field, key in MAGIC_KEYS.items()}
    if model.kind == "mosfet":
        # the generator sets no greatest width or length for a transistor
        limits["wmax"] = limits["lmax"] = None
    return model.kind, limits


def include_names(lines):
    return [Path(line.split('"')[1]).name for line in lines if line.startswith(".include")]


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_kit_found(sky130):
    assert sky130.library.is_file()


def test_kit_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Kit("sky130A")


def test_kit_with_missing_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(KitError, match="not a folder"):
        Kit("sky130A")


def test_kit_nokit():
    with pytest.raises(KitError, match="no kit 'nokit'"):
        Kit("nokit")


def test_kit_folder_without_libs_tech(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="no kit 'sky130A'"):
        Kit("sky130A")


@pytest.mark.parametrize("name", sorted(MODELS))
def test_table_matches_magic_defaults(sky130, name):
    assert table_row(name) == magic_row(sky130, name)


def test_table_comparison_catches_a_changed_minimum(tmp_path, monkeypatch, sky130):
    script = sky130.magic_script.read_text()
    start = script.index("proc sky130::sky130_fd_pr__pfet_01v8_lvt_defaults")
    changed = script[:start] + script[start:].replace("lmin 0.35", "lmin 0.36", 1)
    folder = tmp_path / "sky130A" / "libs.tech" / "magic"
    folder.mkdir(parents=True)
    (folder / "sky130A.tcl").write_text(changed)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert table_row("pfet_01v8_lvt") != magic_row(Kit("sky130A"), "pfet_01v8_lvt")


def test_magic_defaults_of_unknown_model(sky130):
    with pytest.raises(KitError, match="no defaults"):
        sky130.magic_defaults("nfet_99v9")


def test_spice_names_are_defined_in_the_kit(sky130):
    folder = sky130.library.parent
    text = "\n".join(path.read_text(errors="replace") for path in folder.rglob("*.spice"))
    defined = set(re.findall(r"^\s*\.(?:subckt|model)\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))
    assert {model.spice for model in MODELS.values()} <= defined


def test_corners_of_the_limits_file():
    assert [item.name for item in corners(LIMITS)] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def test_corner_passives_default_to_typical():
    assert (corners(LIMITS)[0].res, corners(LIMITS)[0].cap) == ("typical", "typical")


def test_corner_fields():
    assert corners(LIMITS)[2] == Corner("ss_hot", "ss", 1.8, 125.0, "high", "high")


def test_corners_missing_file(tmp_path):
    with pytest.raises(KitError, match="no such file"):
        corners(tmp_path / "absent.toml")


def test_corners_garbled_file(tmp_path):
    with pytest.raises(KitError, match="not valid TOML"):
        corners(write(tmp_path, "[[corner]\nname = 'tt'\n"))


def test_corners_none(tmp_path):
    with pytest.raises(KitError, match="no \\[\\[corner\\]\\]"):
        corners(write(tmp_path, 'kind = "analog"\n'))


def test_corner_that_is_not_a_table(tmp_path):
    with pytest.raises(KitError, match="not a table"):
        corners(write(tmp_path, "corner = [1, 2]\n"))


def test_corner_missing_temp(tmp_path):
    with pytest.raises(KitError, match="missing key temp"):
        corners(write(tmp_path, '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n'))


def test_corner_unknown_process(tmp_path):
    with pytest.raises(KitError, match="process 'tf'"):
        corners(write(tmp_path, '[[corner]]\nname = "tt"\nprocess = "tf"\nvdd = 1.8\ntemp = 27\n'))


def test_corner_unknown_passive(tmp_path):
    text = '[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 1.8\ntemp = 27\nres = "slow"\n'
    with pytest.raises(KitError, match="res 'slow'"):
        corners(write(tmp_path, text))


def test_corner_text_supply(tmp_path):
    with pytest.raises(KitError, match="vdd is not a number"):
        corners(write(tmp_path, '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "1.8"\ntemp = 27\n'))


def test_corner_unknown_key(tmp_path):
    text = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\nvoltage = 1.8\n'
    with pytest.raises(KitError, match="unknown key voltage"):
        corners(write(tmp_path, text))


def test_corner_given_twice(tmp_path):
    entry = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
    with pytest.raises(KitError, match="given twice"):
        corners(write(tmp_path, entry + entry))


def test_model_lines_are_whole_paths(sky130):
    paths = [line.split('"')[1] for line in model_lines(corner(), kit=sky130) if line.startswith(".include")]
    assert paths and all(Path(path).is_absolute() and Path(path).is_file() for path in paths)


def test_model_lines_keep_the_section_parameters(sky130):
    assert ".param MC_MM_SWITCH=0" in model_lines(corner(), kit=sky130)


def test_model_lines_typical_passives(sky130):
    names = include_names(model_lines(corner(), kit=sky130))
    assert {"parameters_res_nom.spice", "parameters_cap_nom.spice", "res_typical__cap_typical.spice"} <= set(names)


def test_model_lines_high_passives(sky130):
    names = include_names(model_lines(corner("ss_hot", "ss", "high", "high"), kit=sky130))
    expected = {"parameters_res_high.spice", "parameters_cap_high.spice", "res_high__cap_high.spice",
                "res_high__cap_high__lin.spice"}
    assert expected <= set(names)


def test_model_lines_high_passives_leave_out_nominal(sky130):
    names = include_names(model_lines(corner("ss_hot", "ss", "high", "high"), kit=sky130))
    assert not [name for name in names if "nom" in name or "typical" in name]


def test_model_lines_crossed_passives(sky130):
    names = include_names(model_lines(corner("ff_high", "ff", "high", "low"), kit=sky130))
    assert {"parameters_res_high.spice", "parameters_cap_low.spice", "res_high__cap_low.spice"} <= set(names)


def test_model_lines_process(sky130):
    assert "parameters_fet_fs.spice" in include_names(model_lines(corner("fs", "fs"), kit=sky130))


def test_model_lines_mismatch(sky130):
    assert ".param MC_MM_SWITCH=1" in model_lines(corner(), mismatch=True, kit=sky130)


def test_model_lines_typical_with_high_capacitor(sky130):
    with pytest.raises(KitError, match="no res typical with cap high"):
        model_lines(corner("odd", "tt", "typical", "high"), kit=sky130)


def test_model_lines_default_to_sky130a(sky130):
    assert model_lines(corner()) == model_lines(corner(), kit=sky130)


def test_model_lines_without_the_section(tmp_path, monkeypatch):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined"
    folder.mkdir(parents=True)
    (folder / "sky130.lib.spice").write_text(".lib tt\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="has no section ss"):
        model_lines(corner("ss", "ss"), kit=Kit("sky130A"))
