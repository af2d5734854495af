from pathlib import Path

import pytest

from tanvo.kit import MODELS
from tanvo.sizes import KINDS, SizesError, read

GOOD = Path(__file__).resolve().parent / "cases" / "sizes" / "good.toml"

SCHEMA = {
    "stage1": {
        "scalars": {"common_mode": (float, 1.1, 1.4)},
        "device": {"input": ("nfet_01v8_lvt", "nfet_01v8"), "load": ("pfet_01v8", "pfet_01v8_lvt")},
        "resistor": {"follower": ("res_high_po_0p35",)},
        "capacitor": {"sense": ("cap_mim_m3_1",)},
    },
}


def variant(tmp_path, old, new):
    """The good sizes file with the first occurrence of old replaced."""
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "sizes.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def limit_cases(passes):
    """Each limit of each model, the kit's or the generator's drawn length where longer, at it or 1 nm past it."""
    nominal = {"mosfet": {"w": 2.0, "l": 1.0, "nf": 2}, "resistor": {"l": 2.0}, "capacitor": {"w": 5.0, "l": 5.0}}
    cases = []
    for model in MODELS.values():
        sizes = nominal.get(model.kind, {})
        for field in ("w", "l"):
            for bound, step in (("min", -0.001), ("max", 0.001)):
                limit = getattr(model, f"{field}_{bound}")
                if field == "l" and bound == "min" and model.l_drawn is not None:
                    limit = model.l_drawn
                if field not in sizes or limit is None:
                    continue
                value = limit if passes else limit + step
                fingers = sizes.get("nf", 1) if field == "w" else 1
                case = dict(sizes, **{field: round(value * fingers, 6)})
                cases.append(pytest.param(model.name, case, id=f"{model.name}-{field}-{value:g}"))
    return cases


def one_part(tmp_path, model, sizes):
    part = next(part for part, kind in KINDS.items() if kind == MODELS[model].kind)
    lines = ['kit = "sky130A"', "", f"[cell.{part}.one]", f'model = "{model}"']
    lines += [f"{key} = {value!r}" for key, value in sizes.items()]
    path = tmp_path / "sizes.toml"
    path.write_text("\n".join(lines) + "\n")
    return path, {"cell": {part: {"one": (model,)}}}


def fails(path, key, reason):
    with pytest.raises(SizesError, match=reason) as caught:
        read(path, SCHEMA)
    return caught.value.key == key


def input_device(tmp_path, w="8.0", l="0.15", nf="4"):
    return variant(tmp_path, 'w = 8.0\nl = 0.15\nnf = 4', f"w = {w}\nl = {l}\nnf = {nf}")


def load_device(tmp_path, model="pfet_01v8", l="0.5"):
    return variant(tmp_path, 'model = "pfet_01v8"\nw = 8.0\nl = 0.5', f'model = "{model}"\nw = 8.0\nl = {l}')


def test_good_file_devices():
    device = read(GOOD, SCHEMA)["stage1"].devices["input"]
    assert (device.model.spice, device.w, device.l, device.nf) == ("sky130_fd_pr__nfet_01v8_lvt", 8.0, 0.15, 4)


def test_good_file_finger_width():
    assert read(GOOD, SCHEMA)["stage1"].devices["input"].finger_width == 2.0


def test_good_file_scalar():
    assert read(GOOD, SCHEMA)["stage1"].scalars["common_mode"] == 1.2


def test_good_file_resistor_width_is_the_kit_width():
    resistor = read(GOOD, SCHEMA)["stage1"].resistors["follower"]
    assert (resistor.l, resistor.w) == (3.0, 0.35)


def test_good_file_capacitor():
    capacitor = read(GOOD, SCHEMA)["stage1"].capacitors["sense"]
    assert (capacitor.w, capacitor.l) == (6.0, 6.0)


def test_good_file_kit():
    assert read(GOOD, SCHEMA).kit.name == "sky130A"


def test_result_is_frozen():
    with pytest.raises(TypeError):
        read(GOOD, SCHEMA)["stage1"].devices["extra"] = None


def test_missing_file(tmp_path):
    assert fails(tmp_path / "absent.toml", None, "no such file")


def test_garbled_toml(tmp_path):
    assert fails(variant(tmp_path, "[stage1]\n", "[stage1\n"), None, "not valid TOML")


def test_error_names_the_file(tmp_path):
    path = variant(tmp_path, "common_mode = 1.2", "common_mode = 1.5")
    with pytest.raises(SizesError, match=str(path)):
        read(path, SCHEMA)


def test_unknown_section(tmp_path):
    assert fails(variant(tmp_path, "[stage1]\n", "[stage9]\ngain = 1\n\n[stage1]\n"), "stage9", "unknown section")


def test_unknown_key(tmp_path):
    assert fails(variant(tmp_path, "common_mode = 1.2", "common_mode = 1.2\ntail = 3"), "stage1.tail", "unknown key")


def test_unknown_role(tmp_path):
    path = variant(tmp_path, "[stage1.device.input]", "[stage1.device.output]")
    assert fails(path, "stage1.device.output", "unknown device role")


def test_unknown_device_key(tmp_path):
    assert fails(input_device(tmp_path, nf="4\nm = 2"), "stage1.device.input.m", "unknown key")


def test_unknown_part(tmp_path):
    path = variant(tmp_path, "[stage1.capacitor.sense]", "[stage1.inductor.peak]\nl = 1.0\n\n[stage1.capacitor.sense]")
    assert fails(path, "stage1.inductor", "unknown key")


def test_missing_section(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text('kit = "sky130A"\n')
    assert fails(path, "stage1", "missing section")


def test_missing_scalar(tmp_path):
    assert fails(variant(tmp_path, "common_mode = 1.2\n", ""), "stage1.common_mode", "missing key")


def test_missing_role(tmp_path):
    text = GOOD.read_text()
    start = text.index("[stage1.resistor.follower]")
    end = text.index("[stage1.capacitor.sense]")
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + text[end:])
    assert fails(path, "stage1.resistor.follower", "missing resistor role")


def test_missing_device_key(tmp_path):
    assert fails(variant(tmp_path, "l = 0.15\n", ""), "stage1.device.input.l", "missing key")


def test_missing_kit(tmp_path):
    assert fails(variant(tmp_path, 'kit = "sky130A"\n', ""), "kit", "missing key")


def test_nokit(tmp_path):
    assert fails(variant(tmp_path, 'kit = "sky130A"', 'kit = "nokit"'), "kit", "no kit 'nokit'")


def test_scalar_of_wrong_type(tmp_path):
    path = variant(tmp_path, "common_mode = 1.2", 'common_mode = "1.2"')
    assert fails(path, "stage1.common_mode", "expected a number, found a string")


def test_size_of_wrong_type(tmp_path):
    assert fails(input_device(tmp_path, w='"8u"'), "stage1.device.input.w", "expected a number")


def test_role_of_wrong_type(tmp_path):
    entry = '[stage1.resistor.follower]\nmodel = "res_high_po_0p35"\nl = 3.0'
    path = variant(tmp_path, entry, "[stage1.resistor]\nfollower = 3")
    assert fails(path, "stage1.resistor.follower", "expected a table, found an integer")


def test_scalar_just_above_range(tmp_path):
    path = variant(tmp_path, "common_mode = 1.2", "common_mode = 1.401")
    assert fails(path, "stage1.common_mode", "above the greatest allowed 1.4")


def test_scalar_just_below_range(tmp_path):
    path = variant(tmp_path, "common_mode = 1.2", "common_mode = 1.099")
    assert fails(path, "stage1.common_mode", "below the least allowed 1.1")


def test_scalar_at_range_edge(tmp_path):
    path = variant(tmp_path, "common_mode = 1.2", "common_mode = 1.4")
    assert read(path, SCHEMA)["stage1"].scalars["common_mode"] == 1.4


def test_model_the_role_may_not_take(tmp_path):
    path = variant(tmp_path, 'model = "nfet_01v8_lvt"', 'model = "pfet_01v8"')
    assert fails(path, "stage1.device.input.model", "pfet_01v8 is not allowed for this role")


def test_model_unknown_to_the_kit(tmp_path):
    path = variant(tmp_path, 'model = "nfet_01v8_lvt"', 'model = "nfet_01v8_hvt"')
    assert fails(path, "stage1.device.input.model", "not allowed")


def test_finger_width_just_below_minimum(tmp_path):
    path = input_device(tmp_path, w="1.679")
    assert fails(path, "stage1.device.input.w", "finger width 0.41975 um is below the kit minimum 0.42 um")


def test_finger_width_at_minimum(tmp_path):
    assert read(input_device(tmp_path, w="1.68"), SCHEMA)["stage1"].devices["input"].w == 1.68


def test_total_width_above_minimum_with_narrow_fingers(tmp_path):
    assert fails(input_device(tmp_path, w="1.6", nf="4"), "stage1.device.input.w", "finger width 0.4 um")


def test_length_just_below_minimum(tmp_path):
    assert fails(input_device(tmp_path, l="0.149"), "stage1.device.input.l", "below the kit minimum 0.15 um")


def test_length_at_minimum(tmp_path):
    assert read(input_device(tmp_path, l="0.15"), SCHEMA)["stage1"].devices["input"].l == 0.15


def test_lvt_pmos_length_just_below_its_minimum(tmp_path):
    path = load_device(tmp_path, "pfet_01v8_lvt", "0.349")
    assert fails(path, "stage1.device.load.l", "below the kit minimum 0.35 um of pfet_01v8_lvt")


def test_lvt_pmos_length_at_its_minimum(tmp_path):
    assert read(load_device(tmp_path, "pfet_01v8_lvt", "0.35"), SCHEMA)["stage1"].devices["load"].l == 0.35


@pytest.mark.parametrize("model, sizes", limit_cases(passes=True))
def test_size_at_kit_limit(tmp_path, model, sizes):
    path, schema = one_part(tmp_path, model, sizes)
    assert read(path, schema)["cell"]


@pytest.mark.parametrize("model, sizes", limit_cases(passes=False))
def test_size_just_past_kit_limit(tmp_path, model, sizes):
    path, schema = one_part(tmp_path, model, sizes)
    with pytest.raises(SizesError, match="kit (minimum|maximum)|the least that the kit.s generator draws clean"):
        read(path, schema)


def test_resistor_length_just_below_minimum(tmp_path):
    path = variant(tmp_path, "l = 3.0", "l = 0.499")
    assert fails(path, "stage1.resistor.follower.l", "below the kit minimum 0.5 um")


def test_resistor_width_is_not_a_key(tmp_path):
    path = variant(tmp_path, "l = 3.0", "l = 3.0\nw = 0.35")
    assert fails(path, "stage1.resistor.follower.w", "unknown key")


def test_capacitor_width_just_below_minimum(tmp_path):
    path = variant(tmp_path, "w = 6.0", "w = 1.999")
    assert fails(path, "stage1.capacitor.sense.w", "below the kit minimum 2 um")


def test_capacitor_length_just_above_maximum(tmp_path):
    path = variant(tmp_path, "w = 6.0\nl = 6.0", "w = 6.0\nl = 30.001")
    assert fails(path, "stage1.capacitor.sense.l", "above the kit maximum 30 um")


def test_float_finger_count(tmp_path):
    assert fails(input_device(tmp_path, nf="4.0"), "stage1.device.input.nf", "expected an integer, found a float")


def test_fractional_finger_count(tmp_path):
    assert fails(input_device(tmp_path, nf="4.5"), "stage1.device.input.nf", "expected an integer")


def test_zero_fingers(tmp_path):
    assert fails(input_device(tmp_path, nf="0"), "stage1.device.input.nf", "at least 1")


def test_negative_width(tmp_path):
    assert fails(input_device(tmp_path, w="-8.0"), "stage1.device.input.w", "not a positive size")


def test_schema_with_a_resistor_as_device():
    with pytest.raises(ValueError, match="not a kit mosfet"):
        read(GOOD, {"stage1": {"device": {"input": ("res_high_po_0p35",)}}})


def test_schema_with_a_bare_model_name():
    with pytest.raises(ValueError, match="tuple of model names"):
        read(GOOD, {"stage1": {"device": {"input": "nfet_01v8"}}})
