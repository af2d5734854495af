"""The loop-gain bench: the cut copy of a cell, the run, and the margins that tanvo.loopgain reads from it."""

import os
import sys
from pathlib import Path

from tanvo import Error, bench, spice
from tanvo.loopgain import LoopError, split, summary, sweep


def entry(name):
    found = bench.block(name)
    if "loop" not in found:
        raise bench.BenchError(f"{name} has no loop-gain bench")
    return found["loop"]


def bench_body(loop, netlists, folder):
    """The loop bench's body, with the cut copy of the cell written into folder and included."""
    texts = []
    for netlist in netlists:
        try:
            texts.append(Path(netlist).read_text())
        except OSError as error:
            raise LoopError(f"cannot read {netlist}: {error.strerror}") from None
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{loop['cell']}_loop.spice"
    copy.write_text(split("\n".join(texts), loop["cell"], list(loop["nets"].values())))
    return spice.bench_body(loop["deck"], [*netlists, copy])


def run(name, corner_names, folder, workers=None, corners_path=bench.LIMITS, cells=None):
    """{corner: {loop: [Setting in y order]}} from the loop-gain bench on the block's schematic, or on cells."""
    given = bool(cells)
    cells = cells or bench.block(name)["cells"]
    loop = entry(name)
    chosen = bench.corners(corner_names, corners_path)
    jobs = []
    extra = bench.signoff_options() if given else ""
    for corner in chosen:
        place = Path(folder) / corner.name
        jobs.append(spice.Job(bench_body(loop, cells, place) + extra, place, corner))
    return {
        corner.name: sweep(values, job.folder, loop["nets"])
        for corner, job, values in zip(chosen, jobs, spice.run_many(jobs, workers))
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m tanvo.loopbench BLOCK", file=sys.stderr)
        return 2
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"tanvo.loopbench: {missing[0]} is not set; run it as a sign-off bench command", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    try:
        loop = entry(argv[0])
        if not header.is_file():
            raise LoopError(f"no header {header}")
        body = bench_body(loop, [os.environ["SIGNOFF_NETLIST"]], folder)
        title = f"tanvo loop {os.environ.get('SIGNOFF_CORNER', '')}".rstrip()
        values = spice.run_deck(f'{title}\n.include "{header.resolve()}"\n{body}.end\n', folder)
        lines = summary(sweep(values, folder, loop["nets"]))
    except Error as error:
        print(f"tanvo.loopbench: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
