"""The cells' benches, run on their schematic netlists outside the sign-off."""

import statistics
import tomllib
from pathlib import Path

from tanvo import Error, fourier, kit, spice
from tanvo.law import points as law_points

LIMITS = Path("signoff/vga.limits.toml")
SIGNOFF = Path("signoff/vga.toml")

BENCHES = {
    "stage1": {
        "cells": ["cells/vga_stage1.spice"],
        "benches": [
            "benches/stage1_ac.sp",
            "benches/stage1_ends.sp",
            "benches/stage1_hd3.sp",
            "benches/stage1_step.sp",
            "benches/stage1_codestep.sp",
            "benches/stage1_headroom.sp",
            "benches/stage1_neutraliser.sp",
            "benches/stage1_cm_range.sp",
            "benches/stage1_load.sp",
        ],
        "law": "benches/stage1_law.sp",
        # each loop is cut at its amplifier's output, in the order of the cut ports of xdut
        "loop": {"deck": "benches/stage1_loop.sp", "cell": "vga_stage1", "nets": {"level": "NHD", "share": "NSH"}},
    },
    "post": {
        "cells": ["cells/vga_post.spice"],
        "benches": ["benches/post_ac.sp", "benches/post_hd3.sp", "benches/post_op.sp", "benches/post_cin_hand.sp"],
        "loop": {"deck": "benches/post_loop.sp", "cell": "vga_post", "nets": {"cmfb": "NCM", "reference": "NRF"}},
    },
}


class BenchError(Error):
    pass


def corners(names=None, path=LIMITS):
    found = {corner.name: corner for corner in kit.corners(path)}
    if not names:
        return list(found.values())
    unknown = [name for name in names if name not in found]
    if unknown:
        raise BenchError(f"no corner {unknown[0]} in {path} (corners: {', '.join(found)})")
    return [found[name] for name in names]


def block(name):
    if name not in BENCHES:
        raise BenchError(f"no benches for {name} (blocks: {', '.join(BENCHES)})")
    return BENCHES[name]


def post_for(deck):
    return fourier.figures if "fourier " in Path(deck).read_text() else None


def signoff_options(path=SIGNOFF):
    """The sign-off's ngspice options as an .options line, for runs on its extracted netlists.

    Their sense resistors leave nodes that only the options' shunt resistance gives
    a dc path, so an operating point found without it varies from run to run.
    """
    try:
        with Path(path).open("rb") as stream:
            options = tomllib.load(stream).get("spice", {}).get("options")
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: not valid TOML ({error})") from None
    if not isinstance(options, str) or not options.strip():
        raise BenchError(f"{path} gives no [spice] options")
    return f".options {options.strip()}\n"


def parameters(pairs):
    """.param lines for NAME=VALUE pairs, which override the bench's own, since the last one wins."""
    lines = []
    for pair in pairs or []:
        name, _, value = pair.partition("=")
        if not name.isidentifier() or not value:
            raise BenchError(f"{pair!r} is not NAME=VALUE")
        lines.append(f".param {name}={value}")
    return "".join(line + "\n" for line in lines)


def simulate(name, corner_names, folder, workers=None, overrides=None, only=None, samples=None,
             corners_path=LIMITS, cells=None):
    """{(bench, corner): figures} for the benches of a block, or those named in only, at the given corners.

    With samples, each bench runs that many times under the kit's mismatch
    models, with seeds 1 to samples, and the value is a list of figures.
    Corners come from corners_path, and cells, when given, replace the
    block's schematic netlists.
    """
    entry = block(name)
    netlists = cells or entry["cells"]
    extra = parameters(overrides) + (signoff_options() if cells else "")
    decks = [deck for deck in entry["benches"] if only is None or Path(deck).stem in only]
    if only is not None and len(decks) != len(set(only)):
        raise BenchError(f"{name} has no bench {sorted(set(only) - {Path(deck).stem for deck in decks})[0]}")
    seeds = [None] if samples is None else list(range(1, samples + 1))
    jobs, keys = [], []
    for corner in corners(corner_names, corners_path):
        for deck in decks:
            bench = Path(deck).stem
            body = spice.bench_body(deck, netlists) + extra
            for seed in seeds:
                run = bench if seed is None else f"{bench}_seed{seed}"
                jobs.append(spice.Job(body, Path(folder) / corner.name / run, corner, seed=seed, post=post_for(deck)))
                keys.append((bench, corner.name))
    results = {}
    for key, found in zip(keys, spice.run_many(jobs, workers)):
        results.setdefault(key, []).append(found)
    if samples is None:
        return {key: runs[0] for key, runs in results.items()}
    return results


def spread(runs):
    """{figure: (mean, sigma, least, greatest)} over mismatch runs, each of which must print every figure."""
    if len(runs) < 2:
        raise BenchError(f"a spread needs two runs or more, not {len(runs)}")
    names = set(runs[0])
    for index, found in enumerate(runs[1:], start=2):
        if set(found) != names:
            missing = sorted(names ^ set(found))[0]
            raise BenchError(f"run {index} and run 1 differ in figure {missing}")
    return {
        name: (statistics.mean(values), statistics.stdev(values), min(values), max(values))
        for name in sorted(names)
        for values in [[found[name] for found in runs]]
    }


def law(name, corner_names, folder, workers=None, corners_path=LIMITS):
    """{corner: [(y, gain in dB)]} from the gain-law bench."""
    entry = block(name)
    body = spice.bench_body(entry["law"], entry["cells"])
    chosen = corners(corner_names, corners_path)
    jobs = [spice.Job(body, Path(folder) / corner.name / "law", corner) for corner in chosen]
    return {
        corner.name: law_points(values, f"the gain-law run at {corner.name}")
        for corner, values in zip(chosen, spice.run_many(jobs, workers))
    }
