"""Largest drop along each supply of an instance, from the operating point that a short bench wrote.

The bench writes every node voltage with `write operating_point.raw all` in ASCII. The
pieces of a supply net that the extraction kept are INSTANCE.NET__*, and each one's
distance from the bench node that feeds the net is its drop.
"""

import argparse
import os
import sys
from pathlib import Path

from tanvo import Error

RAWFILE = "operating_point.raw"


class DropError(Error):
    pass


def read_raw(text):
    """Name and value of every vector of a one-point ASCII rawfile."""
    lines = text.splitlines()
    header = {}
    for index, line in enumerate(lines):
        if line.strip() in ("Variables:", "Values:"):
            break
        key, separator, rest = line.partition(":")
        if separator:
            header[key.strip()] = rest.strip()
    else:
        raise DropError("the rawfile has no variables")
    if header.get("Flags") != "real" or header.get("No. Points") != "1":
        raise DropError("the rawfile is not one real operating point")
    try:
        count = int(header["No. Variables"])
        start = lines.index("Variables:")
        names = [lines[start + 1 + place].split()[1] for place in range(count)]
        values_at = lines.index("Values:")
        words = " ".join(lines[values_at + 1:]).split()
        numbers = [float(word) for word in words[1:]]
    except (KeyError, ValueError, IndexError):
        raise DropError("the rawfile cannot be read") from None
    if words[:1] != ["0"] or len(numbers) != count:
        raise DropError(f"the rawfile holds {len(numbers)} values for {count} variables")
    return dict(zip(names, numbers))


def drops(values, instance, feeds):
    """Largest distance in volts, and its node, of each supply's pieces from the node that feeds it."""
    found = {}
    for net, node in feeds.items():
        if node == "0":
            reference = 0.0
        elif f"v({node.lower()})" in values:
            reference = values[f"v({node.lower()})"]
        else:
            raise DropError(f"the operating point has no node {node}")
        prefix = f"v({instance.lower()}.{net.lower()}__"
        pieces = [(abs(value - reference), name[2:-1]) for name, value in values.items() if name.startswith(prefix)]
        if not pieces:
            raise DropError(f"{instance} has no pieces of {net}, so its resistance was not extracted")
        found[net] = max(pieces)
    return found


def feed(text):
    net, separator, node = text.partition("=")
    if not separator or not net or not node:
        raise argparse.ArgumentTypeError(f"{text!r} is not NET=NODE")
    return net, node


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tanvo.drop")
    parser.add_argument("instance")
    parser.add_argument("feeds", nargs="+", type=feed, metavar="NET=NODE")
    arguments = parser.parse_args(argv)
    # a rawfile left in the working folder by another run must not stand in for this one
    if not os.environ.get("SIGNOFF_DIR"):
        print("tanvo.drop: SIGNOFF_DIR is not set; run it as a bench's post step", file=sys.stderr)
        return 2
    path = Path(os.environ["SIGNOFF_DIR"]) / RAWFILE
    try:
        found = drops(read_raw(path.read_text()), arguments.instance, dict(arguments.feeds))
    except OSError as error:
        print(f"cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    except DropError as error:
        print(f"{path}: {error}", file=sys.stderr)
        return 1
    for net, (volts, node) in found.items():
        print(f"largest {net} drop at {node}")
        print(f"{net.lower()}_drop_mv = {volts * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
