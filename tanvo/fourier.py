"""Third-harmonic figures from the tables that ngspice's fourier command prints."""

import math
import re
import sys

from tanvo import Error, post

HEADER = re.compile(r"^Fourier analysis for (\S+?):\s*$")
ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
RULE = re.compile(r"^-+\s+-+")


class FourierError(Error):
    pass


def tables(text):
    """{vector: {harmonic: (frequency, magnitude)}} for every fourier table of a log."""
    found = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        match = HEADER.match(lines[index])
        index += 1
        if not match:
            continue
        name = match[1].lower()
        if name in found:
            raise FourierError(f"two fourier tables for {name}")
        while index < len(lines) and not RULE.match(lines[index]):
            index += 1
        if index == len(lines):
            raise FourierError(f"the fourier table of {name} has no rows")
        index += 1
        rows = {}
        while index < len(lines) and lines[index].strip():
            row = ROW.match(lines[index])
            if not row:
                raise FourierError(f"unreadable row in the fourier table of {name}: {lines[index].strip()}")
            try:
                frequency, magnitude = float(row[2]), float(row[3])
            except ValueError:
                raise FourierError(f"unreadable number in the fourier table of {name}: {lines[index].strip()}") from None
            rows[int(row[1])] = (frequency, magnitude)
            index += 1
        found[name] = rows
    return found


def figures(text):
    """NAME_dbc, the third harmonic over the fundamental, and NAME_vpk, the
    fundamental's amplitude, for the table of each vector NAME."""
    found = tables(text)
    if not found:
        raise FourierError("the log holds no fourier table")
    result = {}
    for name, rows in found.items():
        for harmonic in (1, 3):
            if harmonic not in rows:
                raise FourierError(f"the fourier table of {name} has no harmonic {harmonic}")
        (first, fundamental), (third, magnitude) = rows[1], rows[3]
        if not math.isclose(third, 3 * first, rel_tol=1e-6):
            raise FourierError(f"the fourier table of {name} puts harmonic 3 at {third:g} Hz, not three times {first:g} Hz")
        if not (math.isfinite(fundamental) and math.isfinite(magnitude)) or fundamental <= 0 or magnitude <= 0:
            raise FourierError(f"the fourier table of {name} gives no positive fundamental and third harmonic")
        result[f"{name}_dbc"] = 20 * math.log10(magnitude / fundamental)
        result[f"{name}_vpk"] = fundamental
    return result


def main(argv=None):
    return post.main("tanvo.fourier", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
