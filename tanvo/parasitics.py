"""Magic's resistance and capacitance extraction, made into the netlist that the sign-off simulates.

With resistance, Magic gives every node of a net's resistor network a capacitance to the
substrate, marked **FLOATING, which repeats a share of the net's capacitance, so the sum
would count it about twice. The capacitance is therefore taken from Magic's lumped
extraction of the same layout, and the **FLOATING values serve only as weights that spread
each net's capacitance to the supplies over its nodes.
"""

import argparse
import heapq
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from tanvo import Error

TIME_CONSTANT = 1e-12
MOST_NEIGHBOURS = 8
RESISTANCE_TOLERANCE = (1e-6, 1e-6)
DENSE_NODES = 1500

# The junction of an isolated p-well with its deep n-well, from the kit's model
# sky130_fd_pr__model__parasitic__diode_pw2dn at tt, in F/um2 and F/um at 0 V.
WELL_AREA = 3.824e-16
WELL_AREA_GRADING = (0.58758, 0.33982)
WELL_PERIMETER = 3.743e-16
WELL_PERIMETER_GRADING = (0.5348, 0.23357)

# The sign-off reads only plain capacitors, so the junction is written at ss, its
# largest among the locked corners: the kit's sw_pw_dnw_cj there over its tt value.
# Temperature moves it by under 2% at -40 and 125 C, since its grading potentials
# fall as its zero-bias values rise.
WELL_SLOW = 0.0004631 / 0.0003824

# the output common mode, 0.6 V, below a 1.8 V supply
WELL_REVERSE = 1.2

# Magic's sky130 extraction already gives the p-well over deep n-well an area
# capacitance of 120 aF/um2 to the n-well's net.
MAGIC_WELL_AREA = 120e-18

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


class ParasiticsError(Error):
    pass


@dataclass
class Extraction:
    cell: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    floating: list = field(default_factory=list)
    junctions: list = field(default_factory=list)


def value(text, where):
    found = VALUE.match(text)
    if not found:
        raise ParasiticsError(f"{where}: cannot read the value {text!r}")
    number = float(found.group(1))
    if found.group(2):
        number *= SCALE[found.group(2).lower()]
    return number


def device_nodes(words):
    """The nodes of a subcircuit instance: the words before its model, the last before the parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise ParasiticsError(f"instance {words[0]} has no nodes")
    return plain[:-1]


def read(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    extraction = None
    ended = False
    for number, line in enumerate(lines, 1):
        body, _, comment = line.partition("$")
        words = body.split()
        where = f"line {number}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if extraction is not None:
                raise ParasiticsError(f"{where}: a second subcircuit")
            extraction = Extraction(words[1], words[2:])
        elif head in (".ends", ".end"):
            ended = ended or head == ".ends"
        elif extraction is None or ended:
            raise ParasiticsError(f"{where}: {words[0]} lies outside the subcircuit")
        elif head.startswith("x"):
            extraction.devices.append((words, device_nodes(words)))
        elif head.startswith("r") and len(words) == 4:
            ohms = value(words[3], where)
            if ohms <= 0:
                raise ParasiticsError(f"{where}: resistor {words[0]} of {words[3]} ohm")
            extraction.resistors.append((words[1], words[2], ohms))
        elif head.startswith("c") and len(words) == 4:
            item = (words[1], words[2], value(words[3], where))
            if "**FLOATING" in comment:
                extraction.floating.append(item)
            else:
                extraction.capacitors.append(item)
        else:
            raise ParasiticsError(f"{where}: cannot read {line.strip()!r}")
    if extraction is None:
        raise ParasiticsError("the netlist has no subcircuit")
    if not ended:
        raise ParasiticsError(f"subcircuit {extraction.cell} has no .ends")
    return extraction


def net_of(node):
    return node.split(".")[0]


def add_capacitance(capacitance, a, b, farads):
    if a != b:
        pair = (a, b) if a < b else (b, a)
        capacitance[pair] = capacitance.get(pair, 0.0) + farads


def spread(extraction, lumped, supplies):
    """The lumped capacitance by node pair, with each net's capacitance to the supplies spread over its nodes."""
    weights = defaultdict(dict)
    for a, b, farads in extraction.floating:
        node = b if net_of(a) in supplies and net_of(b) not in supplies else a
        weights[net_of(node)][node] = weights[net_of(node)].get(node, 0.0) + farads

    capacitance = {}
    for a, b, farads in lumped.capacitors + lumped.floating:
        if "." in a or "." in b:
            raise ParasiticsError(f"the lumped extraction has a capacitor on {a if '.' in a else b}")
        if net_of(a) in supplies and net_of(b) not in supplies:
            a, b = b, a
        shares = weights.get(net_of(a)) if a == net_of(a) and net_of(b) in supplies else None
        if not shares:
            add_capacitance(capacitance, a, b, farads)
            continue
        total = sum(shares.values())
        for node, weight in shares.items():
            add_capacitance(capacitance, node, b, farads * weight / total)
    return capacitance


def conductance_graph(resistors, lumped):
    graph = defaultdict(dict)
    for a, b, ohms in resistors:
        if net_of(a) != net_of(b):
            raise ParasiticsError(f"a wire resistor joins {a} and {b} of two nets")
        if a == b or net_of(a) in lumped:
            continue
        graph[a][b] = graph[a].get(b, 0.0) + 1 / ohms
        graph[b][a] = graph[b].get(a, 0.0) + 1 / ohms
    return graph


def kept_nodes(extraction):
    """Ports, device terminals and the main node of every net with resistance."""
    kept = set(extraction.ports)
    for _, nodes in extraction.devices:
        kept.update(nodes)
    for a, b, _ in extraction.resistors:
        kept.update((net_of(a), net_of(b)))
    return kept


def eliminate(graph, capacitance, kept, time_constant=TIME_CONSTANT, most_neighbours=MOST_NEIGHBOURS):
    """Star-mesh elimination, least connected first, of the nodes not kept that are small and quick enough.

    Returns the number of nodes eliminated and the largest time constant among them.
    """
    touching = defaultdict(set)
    for pair in capacitance:
        for node in pair:
            touching[node].add(pair)

    heap = [(len(graph[node]), node) for node in graph if node not in kept]
    heapq.heapify(heap)
    count, largest = 0, 0.0
    while heap:
        degree, node = heapq.heappop(heap)
        if node not in graph:
            continue
        if degree != len(graph[node]):
            heapq.heappush(heap, (len(graph[node]), node))
            continue
        if degree > most_neighbours:
            continue
        total = sum(graph[node].values())
        farads = sum(capacitance[pair] for pair in touching[node] if pair in capacitance)
        if farads / total > time_constant:
            continue
        count += 1
        largest = max(largest, farads / total)
        neighbours = graph.pop(node)
        for other in neighbours:
            del graph[other][node]

        # mesh among the neighbours
        items = sorted(neighbours.items())
        for index, (first, g_first) in enumerate(items):
            for second, g_second in items[index + 1:]:
                g = g_first * g_second / total
                graph[first][second] = graph[first].get(second, 0.0) + g
                graph[second][first] = graph[second].get(first, 0.0) + g

        # capacitance shared by conductance
        for pair in touching.pop(node):
            share_of = capacitance.pop(pair, None)
            if share_of is None:
                continue
            other = pair[1] if pair[0] == node else pair[0]
            for neighbour, g in items:
                add_capacitance(capacitance, neighbour, other, share_of * g / total)
                key = (neighbour, other) if neighbour < other else (other, neighbour)
                touching[neighbour].add(key)
                touching[other].add(key)

        for neighbour in neighbours:
            if neighbour not in kept:
                heapq.heappush(heap, (len(graph[neighbour]), neighbour))
    return count, largest


def resistances(graph, kept):
    """Resistance from each net's main node, or its first kept node where it has none, to each other kept node."""
    nets = defaultdict(set)
    for node in graph:
        nets[net_of(node)].add(node)
    found = {}
    for net, nodes in sorted(nets.items()):
        reference = net if net in nodes else min(nodes & kept)
        others = sorted(node for node in nodes if node != reference)
        index = {node: place for place, node in enumerate(others)}
        laplacian = numpy.zeros((len(others), len(others)))
        for node in others:
            for neighbour, g in graph[node].items():
                laplacian[index[node], index[node]] += g
                if neighbour in index:
                    laplacian[index[node], index[neighbour]] -= g
        try:
            inverse = numpy.linalg.inv(laplacian)
        except numpy.linalg.LinAlgError:
            raise ParasiticsError(f"net {net} falls apart") from None
        for node, place in index.items():
            if node in kept:
                found[node] = inverse[place, place]
    return found


def extracted_resistances(graph, kept):
    """The resistances of the network as extracted, by a dense solve of every net of at most DENSE_NODES nodes.

    A larger net is solved after all its inner nodes are eliminated, so it checks the
    partial elimination against the complete one.
    """
    nets = defaultdict(set)
    for node in graph:
        nets[net_of(node)].add(node)
    small, large = {}, defaultdict(dict)
    for nodes in nets.values():
        target = small if len(nodes) <= DENSE_NODES else large
        for node in nodes:
            target[node] = dict(graph[node])
    found = resistances(small, kept)
    if large:
        eliminate(large, {}, kept, time_constant=math.inf, most_neighbours=math.inf)
        found.update(resistances(large, kept))
    return found


def reduce(extraction, lumped_extraction, supplies, lump=True, tolerance=RESISTANCE_TOLERANCE, **limits):
    """The netlist with the supplies lumped where asked and the quick nodes eliminated.

    Returns it with the number of nodes eliminated and the largest time constant among them.
    """
    if extraction.ports != lumped_extraction.ports or len(extraction.devices) != len(lumped_extraction.devices):
        raise ParasiticsError("the two extractions differ in ports or devices")
    lumped = set(supplies) if lump else set()
    rename = lambda node: net_of(node) if net_of(node) in lumped else node
    kept = {rename(node) for node in kept_nodes(extraction)}

    capacitance = {}
    for (a, b), farads in spread(extraction, lumped_extraction, set(supplies)).items():
        add_capacitance(capacitance, rename(a), rename(b), farads)
    graph = conductance_graph(extraction.resistors, lumped)
    before = {node: dict(neighbours) for node, neighbours in graph.items()}
    count, largest = eliminate(graph, capacitance, kept, **limits)

    # the elimination against the network as extracted
    if count:
        extracted = extracted_resistances(before, kept)
        relative, absolute = tolerance
        for node, ohms in resistances(graph, kept).items():
            if abs(ohms - extracted[node]) > max(relative * extracted[node], absolute):
                raise ParasiticsError(
                    f"the reduction moves the resistance to {node} from {extracted[node]:.6g} to {ohms:.6g} ohm"
                )

    result = Extraction(extraction.cell, extraction.ports)
    for words, nodes in extraction.devices:
        renamed = [rename(node) for node in nodes]
        result.devices.append(([words[0], *renamed, *words[len(nodes) + 1:]], renamed))
    for a in sorted(graph):
        for b in sorted(graph[a]):
            if a < b:
                result.resistors.append((a, b, 1 / graph[a][b]))
    result.capacitors = [(a, b, farads) for (a, b), farads in sorted(capacitance.items())]
    return result, count, largest


def wells(text, ports):
    """(p-well net, n-well net, farads) for each isolated p-well, from lines of both nets, area (um2) and perimeter (um).

    The capacitance is the junction's at ss and the output common mode, less the share that Magic has extracted.
    """
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise ParasiticsError(f"line {number}: cannot read {line.strip()!r}")
        anode, cathode = words[:2]
        for net in (anode, cathode):
            if net not in ports:
                raise ParasiticsError(f"line {number}: {net} is no port of the cell")
        try:
            area, perimeter = float(words[2]), float(words[3])
        except ValueError:
            raise ParasiticsError(f"line {number}: cannot read {line.strip()!r}") from None
        if not (area > 0 and perimeter > 0 and math.isfinite(area) and math.isfinite(perimeter)):
            raise ParasiticsError(f"line {number}: a p-well of {words[2]} um2 and {words[3]} um")
        found.append((anode, cathode, WELL_SLOW * well_capacitance(area, perimeter) - MAGIC_WELL_AREA * area))
    return found


def well_capacitance(area, perimeter, reverse=WELL_REVERSE):
    """The p-well to deep n-well junction's capacitance in farads at a reverse bias in volts."""
    potential, grading = WELL_AREA_GRADING
    bottom = WELL_AREA * area * (1 + reverse / potential) ** -grading
    potential, grading = WELL_PERIMETER_GRADING
    side = WELL_PERIMETER * perimeter * (1 + reverse / potential) ** -grading
    return bottom + side


def spice_name(node):
    return node.replace(".", "__")


def write(extraction, cell, what):
    lines = [f"* {cell}: {what}, written by tanvo.parasitics", f".subckt {cell} {' '.join(extraction.ports)}"]
    for words, nodes in extraction.devices:
        lines.append(" ".join([words[0], *map(spice_name, nodes), *words[len(nodes) + 1:]]))
    for number, (a, b, ohms) in enumerate(extraction.resistors):
        lines.append(f"Rw{number} {spice_name(a)} {spice_name(b)} {ohms:.6g}")
    for number, (a, b, farads) in enumerate(extraction.capacitors):
        lines.append(f"Cw{number} {spice_name(a)} {spice_name(b)} {farads * 1e15:.6g}f")
    for number, (a, b, farads) in enumerate(extraction.junctions):
        lines.append(f"Cwell{number} {a} {b} {farads * 1e15:.6g}f")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tanvo.parasitics")
    parser.add_argument("extracted", type=Path, help="Magic's netlist with extresist on")
    parser.add_argument("lumped", type=Path, help="Magic's netlist of the same layout without it")
    parser.add_argument("cell")
    parser.add_argument("output", type=Path)
    parser.add_argument("--supplies", nargs="+", required=True, metavar="NET")
    parser.add_argument("--keep-supplies", action="store_true", help="keep the supplies' resistance")
    parser.add_argument("--keep-nodes", action="store_true", help="eliminate no node")
    parser.add_argument("--most-neighbours", type=int, default=MOST_NEIGHBOURS, metavar="N")
    parser.add_argument("--wells", type=Path, help="the layout's isolated p-wells, whose junctions are added")
    arguments = parser.parse_args(argv)
    source = arguments.extracted
    try:
        extraction = read(arguments.extracted.read_text())
        lumped = read(arguments.lumped.read_text())
        limits = {"most_neighbours": 0 if arguments.keep_nodes else arguments.most_neighbours}
        reduced, count, largest = reduce(extraction, lumped, arguments.supplies, not arguments.keep_supplies, **limits)
        if arguments.wells:
            source = arguments.wells
            reduced.junctions = wells(arguments.wells.read_text(), reduced.ports)
    except OSError as error:
        print(f"cannot read {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except ParasiticsError as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1

    what = "Magic's R and C extraction"
    if not arguments.keep_supplies:
        what += f" with {' and '.join(arguments.supplies)} lumped"
    if count:
        what += f", {count} quick nodes eliminated"
    if reduced.junctions:
        what += f", the junctions of {len(reduced.junctions)} isolated p-wells added"
    arguments.output.write_text(write(reduced, arguments.cell, what))
    print(
        f"{arguments.cell}: {len(extraction.resistors)} resistors reduced to {len(reduced.resistors)}, "
        f"{len(lumped.capacitors) + len(lumped.floating)} capacitors spread over {len(reduced.capacitors)}; "
        + (f"{count} nodes eliminated, the slowest of {largest * 1e12:.3g} ps" if count else "no node eliminated")
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
