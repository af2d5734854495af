"""ngspice runs in their own folders, one thread each."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tanvo import Error
from tanvo.kit import Corner, Kit, model_lines

SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set ngbehavior=hsa",
    "set numdgt=10",
)

PLOT_PREFIX = re.compile(r"^(?:const|(?:op|tran|ac|dc|noise|sp|pz|disto|tf|sens|pss)\d+)\.")
FIGURE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)(.*)$")
MEASURE_TAIL = re.compile(r"^(?:\s+[a-z]+=\s*\S+)*\s*$", re.IGNORECASE)
NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")

# ngspice reports most failures only in its log and still exits 0. An ignored
# netlist line or a missing vector voids the run too, since the deck then
# simulates or prints less than it says.
FAILURES = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error\b",
        r"\berror:",
        r"^\s*meas\b.*\bfailed!?\s*$",
        r"interrupted due to error",
        r"timestep too small",
        r"simulation\(s\) aborted",
        r"^\s*doAnalyses:",
        r"is not a valid .* line, ignored",
        r"is not available or has zero length",
    )
]


class SpiceError(Error):
    def __init__(self, reason, deck=None, log=None):
        self.reason = reason
        self.deck = deck
        self.log = log
        where = ", ".join(f"{label} {path}" for label, path in (("deck", deck), ("log", log)) if path)
        super().__init__(f"{reason} ({where})" if where else reason)


@dataclass(frozen=True)
class Job:
    body: str
    folder: Path
    corner: Corner
    seed: int | None = None
    kit: Kit | None = None
    post: object = None


def figures(text):
    """The name = number lines of an ngspice log, with plot prefixes removed.

    A name printed more than once, as a measure in a loop is, keeps its last
    value. Raises SpiceError on an error line, a failed measure or a value that
    is not a finite number.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        for pattern in FAILURES:
            if pattern.search(line):
                raise SpiceError(f"ngspice reported, on log line {number}: {line.strip()}")

        match = FIGURE.match(line)
        if not match:
            continue
        name, value, tail = match.groups()
        name = PLOT_PREFIX.sub("", name)
        if not NUMBER.match(value) or not MEASURE_TAIL.match(tail):
            raise SpiceError(f"unparsable value on log line {number}: {line.strip()}")
        value = float(value)
        if not math.isfinite(value):
            raise SpiceError(f"{name} is not a finite number on log line {number}")
        found[name] = value
    return found


def deck_text(body, corner, seed=None, kit=None):
    lines = [f"tanvo {corner.name}" + ("" if seed is None else f" seed {seed}")]
    if seed is not None:
        # the mismatch draw follows this option, and set rndseed in .spiceinit
        # leaves it to chance
        lines.append(f".option seed={seed}")
    lines += model_lines(corner, mismatch=seed is not None, kit=kit)
    lines.append(f".temp {corner.temp:.10g}")
    lines.append(f".param vdd={corner.vdd:.10g}")
    lines += [f".param {name}={value:.10g}" for name, value in corner.params]
    lines.append(body.rstrip("\n"))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(body, folder, corner, seed=None, kit=None, post=None):
    """Simulate a deck body at a corner in its own folder and return its figures.

    A seed selects the kit's mismatch models and fixes their draw. Without a
    seed the run is nominal. A post function, given the log's text, adds the
    figures that the log holds in another form, such as fourier tables.
    """
    return run_deck(deck_text(body, corner, seed, kit), folder, post)


def run_deck(source, folder, post=None):
    """Simulate a whole deck, title to .end, in its own folder and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    log = folder / "deck.log"
    deck.write_text(source)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    program = shutil.which("ngspice", path=environment.get("PATH", ""))
    if program is None:
        raise SpiceError("ngspice is not on PATH", deck)

    with log.open("w") as stream:
        result = subprocess.run(
            [program, "-b", deck.name],
            cwd=folder,
            env=environment,
            stdin=subprocess.DEVNULL,
            stdout=stream,
            stderr=subprocess.STDOUT,
        )

    text = log.read_text(errors="replace")
    try:
        found = figures(text)
        if post is not None:
            found |= post(text)
    except Error as error:
        raise SpiceError(getattr(error, "reason", str(error)), deck, log) from None
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}", deck, log)
    if not found:
        raise SpiceError("the deck printed no figures", deck, log)
    return found


def cores():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run_many(jobs, workers=None):
    """Run jobs in parallel, each in its own folder, and return their figures in job order.

    Every job runs to its end before the first failure, in job order, is raised.
    """
    jobs = list(jobs)
    workers = cores() if workers is None else workers
    if not isinstance(workers, int) or isinstance(workers, bool) or workers < 1:
        raise ValueError(f"workers must be a count of 1 or more, not {workers!r}")
    folders = [Path(job.folder).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise ValueError("every job needs its own folder")

    def attempt(job):
        try:
            return run(job.body, job.folder, job.corner, job.seed, job.kit, job.post)
        except SpiceError as error:
            return error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(attempt, jobs))

    failures = [result for result in results if isinstance(result, SpiceError)]
    if failures:
        others = len(failures) - 1
        more = f"; {others} more {'job' if others == 1 else 'jobs'} failed" if others else ""
        first = failures[0]
        raise SpiceError(first.reason + more, first.deck, first.log)
    return results


END = re.compile(r"^\s*\.end\s*$", re.IGNORECASE)
LIBRARY = re.compile(r"^\s*\.lib\s", re.IGNORECASE)


def bench_body(path, cells):
    """A bench deck without its title and .end, with the cell netlists included.

    The bench's own .lib lines and its includes of the same cells are left out,
    since run loads the corner's models and the cells are included here. Lines
    after .end are dropped, as ngspice ignores them.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"cannot read bench {path}: {error.strerror}") from None
    if not lines or not lines[0].strip():
        raise SpiceError(f"bench {path} has no title line")

    includes = []
    names = set()
    for cell in cells:
        cell = Path(cell)
        if not cell.is_file():
            raise SpiceError(f"bench {path}: cell netlist {cell} does not exist")
        includes.append(f'.include "{cell.resolve()}"')
        names.add(cell.name)

    body = []
    for line in lines[1:]:
        if END.match(line):
            break
        if LIBRARY.match(line):
            continue
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            included = Path(words[1].strip('"'))
            if included.name in names:
                continue
            if not included.is_absolute():
                line = f'.include "{(path.parent / included).resolve()}"'
        body.append(line)
    return "\n".join(includes + body) + "\n"
