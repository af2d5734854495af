"""The gain law: gain in dB against the control input y, and its distance from a straight line."""

import math
import sys

from tanvo import Error, post, spice


class LawError(Error):
    pass


def points(values, where="the gain-law run"):
    """[(y, gain in dB)] from the y_NN and gain_NN figures of a gain-law run, in index order."""
    indices = sorted(key[5:] for key in values if key.startswith("gain_"))
    if len(indices) < 3 or indices != [f"{index:02d}" for index in range(len(indices))]:
        raise LawError(f"{where} printed {len(indices)} gains, not a full sweep")
    missing = [index for index in indices if f"y_{index}" not in values]
    if missing:
        raise LawError(f"{where} printed no y_{missing[0]}")
    return [(values[f"y_{index}"], values[f"gain_{index}"]) for index in indices]


def straight_line_error(ys, gains):
    """Span in dB and the largest distance from the least-squares line through gain against y."""
    count = len(ys)
    if count < 3 or count != len(gains):
        raise LawError("a straight-line fit needs three or more points of y and gain")
    if not all(map(math.isfinite, [*ys, *gains])):
        raise LawError("a point of the sweep is not a finite number")
    mean_y, mean_gain = sum(ys) / count, sum(gains) / count
    spread = sum((y - mean_y) ** 2 for y in ys)
    if spread == 0:
        raise LawError("a straight-line fit needs more than one value of y")
    slope = sum((y - mean_y) * (gain - mean_gain) for y, gain in zip(ys, gains)) / spread
    worst = max(abs(gain - (mean_gain + slope * (y - mean_y))) for y, gain in zip(ys, gains))
    return max(gains) - min(gains), worst


def figures(text):
    """gain_law_db, the largest distance from the straight line, and gain_span_db, from a run's log."""
    try:
        values = spice.figures(text)
    except spice.SpiceError as error:
        raise LawError(error.reason) from None
    found = points(values)
    span, distance = straight_line_error([y for y, _ in found], [gain for _, gain in found])
    return {"gain_law_db": distance, "gain_span_db": span}


def main(argv=None):
    return post.main("tanvo.law", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
