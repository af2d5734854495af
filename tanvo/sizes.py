"""The sizes file, read and checked against a schema that its user gives."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType

from tanvo import Error
from tanvo.kit import MODELS, Kit, KitError, Model

KINDS = {"device": "mosfet", "resistor": "resistor", "capacitor": "capacitor"}
PARTS = {"scalars", *KINDS}

# room for the decimal rounding of a size written at its limit
TOLERANCE = 1e-9


class SizesError(Error):
    def __init__(self, path, key, reason):
        self.path = path
        self.key = key
        self.reason = reason
        super().__init__(f"{path}: {key}: {reason}" if key else f"{path}: {reason}")


@dataclass(frozen=True)
class Device:
    role: str
    model: Model
    w: float
    l: float
    nf: int

    @property
    def finger_width(self):
        return self.w / self.nf


@dataclass(frozen=True)
class Resistor:
    role: str
    model: Model
    l: float

    @property
    def w(self):
        return self.model.w_min


@dataclass(frozen=True)
class Capacitor:
    role: str
    model: Model
    w: float
    l: float


@dataclass(frozen=True)
class Cell:
    name: str
    scalars: MappingProxyType
    devices: MappingProxyType
    resistors: MappingProxyType
    capacitors: MappingProxyType


@dataclass(frozen=True)
class Sizes:
    path: Path
    kit: Kit
    cells: MappingProxyType

    def __getitem__(self, name):
        return self.cells[name]


def read(path, schema):
    """Read a sizes file and check it against a schema.

    The schema maps each cell section to what it holds, and every part is
    optional:

        SCHEMA = {
            "stage1": {
                "scalars": {"common_mode": (float, 1.1, 1.4), "fingers": (int, 1, None)},
                "device": {"input": ("nfet_01v8_lvt", "nfet_01v8"), "load": ("pfet_01v8",)},
                "resistor": {"follower": ("res_high_po_0p35",)},
                "capacitor": {"sense": ("cap_mim_m3_1",)},
            },
        }

    A scalar is (type, low, high) with inclusive bounds, None for an open one. A
    role names the models that it may take. Every key and role of the schema is
    required in the file, and the file may hold nothing else.
    """
    check_schema(schema)
    path = Path(path)
    try:
        with path.open("rb") as stream:
            table = tomllib.load(stream)
    except FileNotFoundError:
        raise SizesError(path, None, "no such file") from None
    except IsADirectoryError:
        raise SizesError(path, None, "is a folder, not a file") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(path, None, f"not valid TOML ({error})") from None

    reader = Reader(path)
    reader.keys(table, "", {"kit"} | set(schema), "section")
    if "kit" not in table:
        raise SizesError(path, "kit", "missing key")
    if not isinstance(table["kit"], str):
        raise SizesError(path, "kit", f"expected a string, found {kind_of(table['kit'])}")
    try:
        kit = Kit(table["kit"])
    except KitError as error:
        raise SizesError(path, "kit", str(error)) from None

    cells = {}
    for name, cell_schema in schema.items():
        if name not in table:
            raise SizesError(path, name, "missing section")
        cells[name] = reader.cell(name, reader.table(table, "", name), cell_schema)
    return Sizes(path, kit, MappingProxyType(cells))


class Reader:
    def __init__(self, path):
        self.path = path

    def fail(self, key, reason):
        raise SizesError(self.path, key, reason)

    def keys(self, table, prefix, allowed, what):
        unknown = sorted(set(table) - set(allowed))
        if unknown:
            self.fail(prefix + unknown[0], f"unknown {what}")

    def table(self, parent, prefix, key):
        value = parent[key]
        if not isinstance(value, dict):
            self.fail(prefix + key, f"expected a table, found {kind_of(value)}")
        return value

    def cell(self, name, table, schema):
        scalars = schema.get("scalars", {})
        roles = {part: schema.get(part, {}) for part in KINDS}
        self.keys(table, f"{name}.", set(scalars) | {part for part in KINDS if roles[part]}, "key")

        values = {}
        for key, rule in scalars.items():
            if key not in table:
                self.fail(f"{name}.{key}", "missing key")
            values[key] = self.scalar(f"{name}.{key}", table[key], *rule)

        parts = {}
        for part, allowed in roles.items():
            prefix = f"{name}.{part}."
            found = self.table(table, f"{name}.", part) if allowed and part in table else {}
            self.keys(found, prefix, allowed, f"{part} role")
            items = {}
            for role, models in allowed.items():
                if role not in found:
                    self.fail(prefix + role, f"missing {part} role")
                entry = self.table(found, prefix, role)
                items[role] = getattr(self, part)(prefix + role, role, entry, models)
            parts[part] = MappingProxyType(items)

        return Cell(
            name=name,
            scalars=MappingProxyType(values),
            devices=parts["device"],
            resistors=parts["resistor"],
            capacitors=parts["capacitor"],
        )

    def scalar(self, key, value, kind, low, high):
        if kind is int:
            if not isinstance(value, int) or isinstance(value, bool):
                self.fail(key, f"expected an integer, found {kind_of(value)}")
        elif not is_number(value):
            self.fail(key, f"expected a number, found {kind_of(value)}")
        value = kind(value)
        if not math.isfinite(value):
            self.fail(key, f"{value} is not a finite number")
        if low is not None and value < low:
            self.fail(key, f"{value:g} is below the least allowed {low:g}")
        if high is not None and value > high:
            self.fail(key, f"{value:g} is above the greatest allowed {high:g}")
        return value

    def model(self, key, entry, models):
        if "model" not in entry:
            self.fail(key + ".model", "missing key")
        name = entry["model"]
        if not isinstance(name, str):
            self.fail(key + ".model", f"expected a string, found {kind_of(name)}")
        if name not in models:
            self.fail(key + ".model", f"{name} is not allowed for this role (allowed: {', '.join(models)})")
        return MODELS[name]

    def size(self, key, entry, field):
        if field not in entry:
            self.fail(f"{key}.{field}", "missing key")
        value = entry[field]
        if not is_number(value):
            self.fail(f"{key}.{field}", f"expected a number in um, found {kind_of(value)}")
        if not math.isfinite(value) or value <= 0:
            self.fail(f"{key}.{field}", f"{value:g} um is not a positive size")
        return float(value)

    def limit(self, key, label, value, low, high, model):
        if low is not None and value < low - TOLERANCE:
            self.fail(key, f"{label} {value:g} um is below the kit minimum {low:g} um of {model.name}")
        if high is not None and value > high + TOLERANCE:
            self.fail(key, f"{label} {value:g} um is above the kit maximum {high:g} um of {model.name}")

    def device(self, key, role, entry, models):
        self.keys(entry, key + ".", {"model", "w", "l", "nf"}, "key")
        model = self.model(key, entry, models)
        w = self.size(key, entry, "w")
        l = self.size(key, entry, "l")
        if "nf" not in entry:
            self.fail(key + ".nf", "missing key")
        nf = entry["nf"]
        if not isinstance(nf, int) or isinstance(nf, bool):
            self.fail(key + ".nf", f"expected an integer, found {kind_of(nf)}")
        if nf < 1:
            self.fail(key + ".nf", f"{nf} fingers, at least 1 is needed")
        self.limit(key + ".l", "length", l, model.l_min, model.l_max, model)
        self.limit(key + ".w", "finger width", w / nf, model.w_min, model.w_max, model)
        return Device(role, model, w, l, nf)

    def resistor(self, key, role, entry, models):
        self.keys(entry, key + ".", {"model", "l"}, "key")
        model = self.model(key, entry, models)
        l = self.size(key, entry, "l")
        self.limit(key + ".l", "length", l, model.l_min, model.l_max, model)
        if model.l_drawn is not None and l < model.l_drawn - TOLERANCE:
            self.fail(key + ".l", f"length {l:g} um is below {model.l_drawn:g} um, the least that the kit's generator draws clean for {model.name}")
        return Resistor(role, model, l)

    def capacitor(self, key, role, entry, models):
        self.keys(entry, key + ".", {"model", "w", "l"}, "key")
        model = self.model(key, entry, models)
        w = self.size(key, entry, "w")
        l = self.size(key, entry, "l")
        self.limit(key + ".w", "width", w, model.w_min, model.w_max, model)
        self.limit(key + ".l", "length", l, model.l_min, model.l_max, model)
        return Capacitor(role, model, w, l)


def check_schema(schema):
    if not isinstance(schema, dict) or not schema:
        raise ValueError("schema: expected a dict of cell sections")
    for name, cell in schema.items():
        if name == "kit" or not isinstance(cell, dict):
            raise ValueError(f"schema: section {name!r} is not a dict")
        unknown = sorted(set(cell) - PARTS)
        if unknown:
            raise ValueError(f"schema: {name}.{unknown[0]} is none of {', '.join(sorted(PARTS))}")
        for key, rule in cell.get("scalars", {}).items():
            if not (isinstance(rule, tuple) and len(rule) == 3 and rule[0] in (int, float)):
                raise ValueError(f"schema: {name}.{key} is not (int or float, low, high)")
        for part, kind in KINDS.items():
            for role, models in cell.get(part, {}).items():
                if isinstance(models, str) or not models:
                    raise ValueError(f"schema: {name}.{part}.{role} needs a tuple of model names")
                for model in models:
                    if model not in MODELS or MODELS[model].kind != kind:
                        raise ValueError(f"schema: {name}.{part}.{role}: {model!r} is not a kit {kind}")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def kind_of(value):
    names = {bool: "a boolean", int: "an integer", float: "a float", str: "a string", dict: "a table", list: "an array"}
    return names.get(type(value), type(value).__name__)
