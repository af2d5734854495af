"""Return ratio of a cell's loops by Middlebrook's double injection at a split net, and its margins.

This module cuts a netlist and reads a run's data. tanvo.loopbench runs the bench.
"""

import cmath
import math
import re
from dataclasses import dataclass
from pathlib import Path

from tanvo import Error, kit


class LoopError(Error):
    pass


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
PASSIVE_ELEMENTS = "rcld"
NODES = {"e": 4, "g": 4, "q": 3, "j": 3, "k": 0}
SUFFIXES = ("drive", "load")


def logical_lines(text):
    """The lines of a netlist with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuit(text, cell):
    """(name, ports, body lines) of the subcircuit named cell, whatever its case."""
    lines = logical_lines(text)
    for start, line in enumerate(lines):
        match = SUBCKT.match(line)
        if not match or match[1].lower() != cell.lower():
            continue
        ports = [word for word in match[2].split() if "=" not in word]
        for end in range(start + 1, len(lines)):
            if ENDS.match(lines[end]):
                return match[1], ports, lines[start + 1:end]
            if SUBCKT.match(lines[end]):
                break
        raise LoopError(f"subcircuit {cell} has no .ends")
    raise LoopError(f"the netlist has no subcircuit {cell}")


def positional(words):
    """The words of an instance line before its first name=value parameter."""
    for index, word in enumerate(words):
        if "=" in word or (index + 1 < len(words) and words[index + 1].startswith("=")):
            return words[:index]
    return words


def terminals(words):
    """(kind, nodes) of an element line: mosfet nodes are drain, gate, source, bulk.

    The kind is None for an element that is neither a transistor nor a
    passive, and the model's name for an instance of another subcircuit.
    """
    letter = words[0][0].lower()
    if letter == "m":
        return "mosfet", words[1:5]
    if letter in PASSIVE_ELEMENTS:
        return "passive", words[1:3]
    if letter == "x":
        names = positional(words)
        model = names[-1].lower()
        found = kit.MODELS.get(model.removeprefix(kit.PREFIX)) if model.startswith(kit.PREFIX) else None
        kind = {"mosfet": "mosfet", "resistor": "passive", "capacitor": "passive"}.get(found.kind if found else "")
        if kind == "mosfet" and len(names) != 6:
            raise LoopError(f"instance {words[0]} of {names[-1]} has {len(names) - 2} nodes, not 4")
        return kind or names[-1], names[1:-1]
    return None, words[1:1 + NODES.get(letter, 2)]


def piece_of(node, nets):
    """The cut net that node belongs to, as itself or as one of its extracted pieces NET__*, or None."""
    lowered = node.lower()
    if lowered in nets:
        return lowered
    head, separator, _ = lowered.partition("__")
    return head if separator and head in nets else None


def split(text, cell, nets):
    """A copy of subcircuit cell, named cell_loop, with each net cut into a driver side and a load side.

    The drains and sources of the transistors on a net go to its driver side,
    and their gates and bulks and every passive or parasitic element to its
    load side. Each net adds the ports NET_drive and NET_load, in the order
    given. Where the net was extracted with resistance, the pieces that the
    drains and sources sit on become the load side together, which shorts the
    wiring between those terminals and keeps the rest of the net.
    """
    name, ports, body = subcircuit(text, cell)
    if len({net.lower() for net in nets}) != len(nets):
        raise LoopError(f"a net is named twice in {', '.join(nets)}")
    known = {port.lower() for port in ports}
    for line in body:
        words = line.split()
        if words and words[0][0] not in "*.":
            known.update(node.lower() for node in terminals(words)[1])

    sides = {}
    for net in nets:
        if not any(piece_of(node, {net.lower()}) for node in known):
            raise LoopError(f"subcircuit {cell} has no net {net}")
        if net.lower() in {port.lower() for port in ports}:
            raise LoopError(f"{net} is a port of {cell}, so it cannot be split inside it")
        names = [f"{net}_{suffix}" for suffix in SUFFIXES]
        taken = [name for name in names if name.lower() in known]
        if taken:
            raise LoopError(f"subcircuit {cell} already has a net {taken[0]}")
        sides[net.lower()] = names

    # pieces that carry a drain or source of the cut
    elements = [(line, line.split()) for line in body]
    driven = set()
    for _, words in elements:
        if words and words[0][0] not in "*.":
            kind, nodes = terminals(words)
            if kind == "mosfet":
                driven.update(nodes[index].lower() for index in (0, 2) if piece_of(nodes[index], sides))

    copied, drivers, loads = [], dict.fromkeys(sides, 0), dict.fromkeys(sides, 0)
    for line, words in elements:
        if not words or words[0][0] in "*.":
            copied.append(line)
            continue
        kind, nodes = terminals(words)
        on = [index for index, node in enumerate(nodes) if node.lower() in driven]
        if not on:
            copied.append(line)
            continue
        if kind not in ("mosfet", "passive"):
            what = f", an instance of {kind}," if kind else ""
            raise LoopError(f"{words[0]} on {nodes[on[0]]}{what} is neither a transistor nor a passive of the kit")
        for index in on:
            net = piece_of(nodes[index], sides)
            drive, load = sides[net]
            if kind == "mosfet" and index in (0, 2):
                words[1 + index] = drive
                drivers[net] += 1
            else:
                words[1 + index] = load
                loads[net] += 1
        copied.append(" ".join(words))

    for net in nets:
        if not drivers[net.lower()]:
            raise LoopError(f"no transistor drain or source drives {net} in {cell}")
        if not loads[net.lower()]:
            raise LoopError(f"nothing loads {net} in {cell}, so there is no loop to break")

    extra = [name for net in nets for name in sides[net.lower()]]
    head = f".subckt {name}_loop " + " ".join(ports + extra)
    return "\n".join([head, *copied, f".ends {name}_loop"]) + "\n"


def read_data(path, names):
    """(frequencies, [complex vector for each name]) from a wrdata file of an ac run."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise LoopError(f"{path} is empty")
    header = lines[0].lower().split()
    expected = ["frequency"] + [name.lower() for name in names for _ in range(2)]
    if header != expected:
        raise LoopError(f"{path} holds {' '.join(header) or 'nothing'}, not {' '.join(expected)}")

    frequencies, vectors = [], [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(expected) or not all(map(math.isfinite, values)):
            raise LoopError(f"{path} line {number} is not {len(expected)} finite numbers: {line.strip()}")
        if frequencies and values[0] <= frequencies[-1]:
            raise LoopError(f"{path} line {number}: the frequency does not rise")
        frequencies.append(values[0])
        for index, vector in enumerate(vectors):
            vector.append(complex(values[1 + 2 * index], values[2 + 2 * index]))
    if len(frequencies) < 2:
        raise LoopError(f"{path} holds {len(frequencies)} frequencies, too few for a sweep")
    return frequencies, vectors


def return_ratio(drive, load, current):
    """T at each frequency from the two injections at a cut net.

    drive and load are the voltages of the two sides with 1 V in series,
    load side positive. current is the series source's current with 1 A
    injected into the driver side. ngspice counts it from the load side
    through the source, so the load takes -current and the driver the rest.
    """
    if not len(drive) == len(load) == len(current):
        raise LoopError("the two injections have sweeps of different lengths")
    ratios = []
    for drive_voltage, load_voltage, source_current in zip(drive, load, current):
        if abs(load_voltage - drive_voltage - 1) > 1e-6 * max(1, abs(load_voltage)):
            raise LoopError(f"the voltage injection is {abs(load_voltage - drive_voltage):.6g} V, not 1 V")
        if load_voltage == 0 or source_current == 0:
            raise LoopError("an injection reached nothing, so the net is not in a loop")
        voltage_ratio = -drive_voltage / load_voltage
        into_load = -source_current
        current_ratio = (1 - into_load) / into_load
        ratios.append((voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2))
    return ratios


@dataclass(frozen=True)
class Setting:
    y: float
    crossings: tuple
    gain_margins: tuple
    largest_db: float
    top_hz: float

    @property
    def crosses(self):
        return bool(self.crossings)


def unwrapped_phase(ratios):
    """Phase in degrees, continuous over the sweep and taken from its value at the lowest frequency."""
    phases = [math.degrees(cmath.phase(ratio)) for ratio in ratios]
    for index in range(1, len(phases)):
        step = phases[index] - phases[index - 1]
        phases[index] -= 360 * round(step / 360)
    return [phase - phases[0] for phase in phases], phases[0]


def setting(y, frequencies, ratios):
    """Every 0 dB crossing with its phase margin, and every gain margin, of one sweep of T."""
    if len(frequencies) != len(ratios) or len(ratios) < 2:
        raise LoopError("a margin needs a sweep of two or more points")
    if any(ratio == 0 for ratio in ratios):
        raise LoopError(f"the loop gain at y = {y:g} is zero at some frequency")
    gains = [20 * math.log10(abs(ratio)) for ratio in ratios]
    phases, start = unwrapped_phase(ratios)
    logs = [math.log10(frequency) for frequency in frequencies]

    def between(index, fraction):
        return 10 ** (logs[index] + fraction * (logs[index + 1] - logs[index]))

    crossings, gain_margins = [], []
    for index in range(len(ratios) - 1):
        low, high = gains[index], gains[index + 1]
        if (low > 0) != (high > 0):
            fraction = low / (low - high)
            phase = phases[index] + fraction * (phases[index + 1] - phases[index])
            crossings.append((between(index, fraction), 180 + phase))

        # every odd multiple of 180 degrees that the phase passes between the two points
        first, second = phases[index], phases[index + 1]
        lower, upper = min(first, second), max(first, second)
        for turn in range(math.ceil((lower - 180) / 360), math.floor((upper - 180) / 360) + 1):
            edge = 180 + 360 * turn
            if (first > edge) != (second > edge):
                fraction = (edge - first) / (second - first)
                gain_margins.append((between(index, fraction), -(low + fraction * (high - low))))

    if crossings and abs(start) > 90:
        raise LoopError(f"the loop gain at y = {y:g} has {start:.0f} degrees of phase at {frequencies[0]:g} Hz: positive feedback")
    return Setting(y, tuple(crossings), tuple(gain_margins), max(gains), frequencies[-1])


def worst(settings):
    """{pm_deg, pm_y, gm_db, gm_y}: the least phase and gain margin over the settings that cross 0 dB.

    A figure that no setting gives is left out, so the row that needs it fails.
    """
    crossing = [setting for setting in settings if setting.crosses]
    figures = {}
    phase = [(margin, setting.y) for setting in crossing for _, margin in setting.crossings]
    if phase:
        figures["pm_deg"], figures["pm_y"] = min(phase, key=lambda pair: pair[0])
    gain = [(margin, setting.y) for setting in crossing for _, margin in setting.gain_margins]
    if gain:
        figures["gm_db"], figures["gm_y"] = min(gain, key=lambda pair: pair[0])
    return figures


def sweep(values, folder, loops):
    """{loop: [Setting in y order]} from the figures and data files of a run of the loop bench."""
    count = values.get("loop_settings")
    indices = sorted(key[2:] for key in values if re.fullmatch(r"y_\d\d", key))
    if count is None or count < 1 or len(indices) != count:
        raise LoopError(f"the run printed {len(indices)} settings of y, not the {count or 'unstated number'} it announced")
    found = {}
    for loop in loops:
        settings = []
        for index in indices:
            frequencies, (drive, load) = read_data(Path(folder) / f"{loop}_v_{index}", [f"v({loop}_drive)", f"v({loop}_load)"])
            current_frequencies, (current,) = read_data(Path(folder) / f"{loop}_i_{index}", [f"i(v{loop})"])
            if current_frequencies != frequencies:
                raise LoopError(f"the two injections of {loop} at y_{index} ran at different frequencies")
            settings.append(setting(values[f"y_{index}"], frequencies, return_ratio(drive, load, current)))
        found[loop] = sorted(settings, key=lambda setting: setting.y)
    return found


def megahertz(frequency):
    return f"{frequency / 1e6:.3g} MHz"


def describe(loop, setting):
    """One line for a setting, without an equals sign, so that no sign-off reads it as a figure."""
    head = f"{loop} loop at y {setting.y:+.3f}:"
    if not setting.crosses:
        return f"{head} does not cross 0 dB, largest loop gain {setting.largest_db:.1f} dB"
    crossings = ", ".join(f"{megahertz(frequency)} with {margin:.1f} deg" for frequency, margin in setting.crossings)
    if setting.gain_margins:
        gains = ", ".join(f"{margin:.1f} dB at {megahertz(frequency)}" for frequency, margin in setting.gain_margins)
    else:
        gains = f"none, the phase stays above -180 deg up to {megahertz(setting.top_hz)}"
    return f"{head} 0 dB at {crossings} of phase margin; gain margin {gains}"


def summary(found):
    """Lines for every setting, then the name = number figures of each loop."""
    lines = [describe(loop, setting) for loop, settings in found.items() for setting in settings]
    for loop, settings in found.items():
        figures = worst(settings)
        if not any(setting.crosses for setting in settings):
            lines.append(f"{loop} loop crosses 0 dB at no setting, so it has no margins and its rows fail")
        elif "gm_db" not in figures:
            lines.append(f"{loop} loop: the phase reaches -180 deg at no setting that crosses 0 dB, so its gain margin row fails")
        lines += [f"{loop}_{name} = {value:.6g}" for name, value in figures.items()]
    return lines
