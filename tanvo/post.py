"""A bench's post step: figures read from the log of one run, printed as name = number lines."""

import os
import sys
from pathlib import Path

from tanvo import Error


def main(program, figures, argv=None):
    # as a bench's post step it reads the log of the run in $SIGNOFF_DIR
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print(f"usage: python3 -m {program} [LOG]", file=sys.stderr)
        return 2
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print(f"{program}: give a log, or run it where SIGNOFF_DIR is set", file=sys.stderr)
        return 2
    try:
        found = figures(path.read_text(errors="replace"))
    except OSError as error:
        print(f"{program}: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    except Error as error:
        print(f"{program}: {path}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
