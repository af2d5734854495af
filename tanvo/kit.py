"""Devices, corners and model files of the SKY130 kit under $PDK_ROOT."""

import functools
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tanvo import Error

PREFIX = "sky130_fd_pr__"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typical", "high", "low")


class KitError(Error):
    pass


@dataclass(frozen=True)
class Model:
    name: str
    kind: str
    l_min: float | None = None
    w_min: float | None = None
    l_max: float | None = None
    w_max: float | None = None
    # the shortest length that the kit's generator draws clean, where that is longer than l_min
    l_drawn: float | None = None

    @property
    def spice(self):
        return PREFIX + self.name


# kit limits in um, finger width for a mosfet
MODELS = {
    model.name: model
    for model in (
        Model("nfet_01v8", "mosfet", l_min=0.15, w_min=0.42),
        Model("nfet_01v8_lvt", "mosfet", l_min=0.15, w_min=0.42),
        Model("pfet_01v8", "mosfet", l_min=0.15, w_min=0.42),
        Model("pfet_01v8_lvt", "mosfet", l_min=0.35, w_min=0.42),
        # the generator draws the body 0.16 um short of l, and a body under 0.35 um breaks P+poly.1a
        Model("res_high_po_0p35", "resistor", l_min=0.5, w_min=0.35, w_max=0.35, l_drawn=0.51),
        Model("res_xhigh_po_0p35", "resistor", l_min=0.5, w_min=0.35, w_max=0.35),
        Model("cap_mim_m3_1", "capacitor", l_min=2.0, w_min=2.0, l_max=30.0, w_max=30.0),
        Model("pnp_05v5_W3p40L3p40", "bjt"),
    )
}


class Kit:
    """A kit folder $PDK_ROOT/<name>, such as sky130A."""

    def __init__(self, name):
        root = os.environ.get("PDK_ROOT", "")
        if not root:
            raise KitError("PDK_ROOT is not set")
        if not Path(root).is_dir():
            raise KitError(f"PDK_ROOT is {root}, which is not a folder")
        if not name or "/" in name or name.startswith("."):
            raise KitError(f"{name!r} is not a kit name")
        path = Path(root) / name
        if not (path / "libs.tech").is_dir():
            raise KitError(f"no kit {name!r} under PDK_ROOT ({root})")
        self.name = name
        self.path = path

    def __repr__(self):
        return f"Kit({self.name!r})"

    def __eq__(self, other):
        return isinstance(other, Kit) and other.path == self.path

    def __hash__(self):
        return hash(self.path)

    @property
    def library(self):
        return self.path / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def magic_script(self):
        return self.path / "libs.tech" / "magic" / f"{self.name}.tcl"

    def magic_defaults(self, model):
        """The device generator's default parameters for a model, as strings."""
        script = self.magic_script
        try:
            text = script.read_text()
        except OSError as error:
            raise KitError(f"cannot read {script}: {error.strerror}") from None
        proc = f"proc sky130::{PREFIX}{model}_defaults {{}} {{"
        start = text.find(proc)
        if start < 0:
            raise KitError(f"{script} has no defaults for {model}")
        body = text.find("return {", start + len(proc))
        if body < 0:
            raise KitError(f"{script}: the defaults of {model} return no list")
        words = tcl_list(text, body + len("return "))
        if len(words) % 2:
            raise KitError(f"{script}: the defaults of {model} are not key and value pairs")
        return dict(zip(words[::2], words[1::2]))


def tcl_list(text, start):
    """Split the braced Tcl list that opens at text[start] into its words."""
    words = []
    word = []
    depth = 0
    index = start
    while True:
        if index >= len(text):
            raise KitError("unbalanced braces in a Tcl list")
        char = text[index]
        index += 1
        if char == "\\" and text[index : index + 1] == "\n":
            char = " "
            index += 1
        if char == "{":
            depth += 1
            if depth == 1:
                continue
        elif char == "}":
            depth -= 1
            if depth == 0:
                break
        if depth == 1 and char.isspace():
            if word:
                words.append("".join(word))
                word = []
            continue
        word.append(char)
    if word:
        words.append("".join(word))
    return [item[1:-1] if item.startswith("{") and item.endswith("}") else item for item in words]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"
    params: tuple = ()


CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap", "params"}


def corners(path):
    """The [[corner]] entries of a limits file, in file order."""
    path = Path(path)
    try:
        with path.open("rb") as stream:
            table = tomllib.load(stream)
    except FileNotFoundError:
        raise KitError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: not valid TOML ({error})") from None

    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise KitError(f"{path}: no [[corner]] entries")

    found = []
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise KitError(f"{path}: corner {index + 1} is not a table")
        where = f"{path}: corner {entry.get('name', index + 1)}"
        unknown = sorted(set(entry) - CORNER_KEYS)
        if unknown:
            raise KitError(f"{where}: unknown key {unknown[0]}")
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise KitError(f"{where}: missing key {key}")
        if not isinstance(entry["name"], str) or not entry["name"]:
            raise KitError(f"{where}: name is not a string")
        if entry["process"] not in PROCESSES:
            raise KitError(f"{where}: process {entry['process']!r} is none of {', '.join(PROCESSES)}")
        for key in ("res", "cap"):
            if entry.get(key, "typical") not in PASSIVE_CORNERS:
                raise KitError(f"{where}: {key} {entry[key]!r} is none of {', '.join(PASSIVE_CORNERS)}")
        for key in ("vdd", "temp"):
            if not is_number(entry[key]):
                raise KitError(f"{where}: {key} is not a number")
        params = entry.get("params", {})
        if not isinstance(params, dict) or not all(is_number(value) for value in params.values()):
            raise KitError(f"{where}: params is not a table of numbers")
        found.append(
            Corner(
                name=entry["name"],
                process=entry["process"],
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                res=entry.get("res", "typical"),
                cap=entry.get("cap", "typical"),
                params=tuple((key, float(value)) for key, value in params.items()),
            )
        )

    names = [corner.name for corner in found]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise KitError(f"{path}: corner {repeated[0]} is given twice")
    return found


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


@functools.lru_cache(maxsize=None)
def library_sections(library):
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise KitError(f"cannot read {library}: {error.strerror}") from None
    sections = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            name = words[1]
            sections[name] = []
        elif words[:1] and words[0].lower() == ".endl":
            name = None
        elif name is not None:
            sections[name].append(line.strip())
    return sections


SUFFIX = {"typical": "nom", "high": "high", "low": "low"}
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.IGNORECASE)


def model_lines(corner, mismatch=False, kit=None):
    """The lines that load the models of a corner, with whole include paths.

    The combined library pairs every passive corner with typical transistors,
    so the process section is taken and its nominal resistor and capacitor
    files are exchanged for the corner's.
    """
    kit = kit or Kit("sky130A")
    section = corner.process + ("_mm" if mismatch else "")
    sections = library_sections(kit.library)
    if section not in sections:
        raise KitError(f"{kit.library} has no section {section}")

    swaps = {
        "continuous/parameters_res_nom.spice": f"continuous/parameters_res_{SUFFIX[corner.res]}.spice",
        "continuous/parameters_cap_nom.spice": f"continuous/parameters_cap_{SUFFIX[corner.cap]}.spice",
        "rescap/res_typical__cap_typical.spice": f"rescap/res_{corner.res}__cap_{corner.cap}.spice",
        "rescap/res_typical__cap_typical__lin.spice": f"rescap/res_{corner.res}__cap_{corner.cap}__lin.spice",
    }
    folder = kit.library.parent
    lines = []
    swapped = set()
    for line in sections[section]:
        if not line or line.startswith("*"):
            continue
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        name = match.group(1)
        if name in swaps:
            swapped.add(name)
            name = swaps[name]
        target = folder / name
        if not target.is_file():
            reason = f"corner {corner.name}: {target} does not exist"
            if name.startswith("rescap/"):
                reason += f", so the kit has no res {corner.res} with cap {corner.cap}"
            raise KitError(reason)
        lines.append(f'.include "{target}"')

    missing = sorted(set(swaps) - swapped)
    if missing:
        raise KitError(f"section {section} of {kit.library} does not include {missing[0]}")
    return lines
