"""The tanvo command line."""

import argparse
import sys
from pathlib import Path

from tanvo import Error, __version__, bench, law, loopbench, loopgain, netlist, sizes

USAGE = 2
FAILURE = 1


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(USAGE, f"{self.prog}: {message} (see {self.prog} --help)\n")


def load_schema():
    return netlist.SCHEMA


def check_sizes(arguments):
    found = sizes.read(arguments.file, load_schema())
    cells = found.cells.values()
    count = {
        "cell": len(cells),
        "device": sum(len(cell.devices) for cell in cells),
        "resistor": sum(len(cell.resistors) for cell in cells),
        "capacitor": sum(len(cell.capacitors) for cell in cells),
    }
    parts = ", ".join(f"{number} {name}{'' if number == 1 else 's'}" for name, number in count.items())
    print(f"{arguments.file}: {parts}, kit {found.kit.name}")
    return 0


def add_sizes(parser):
    actions = parser.add_subparsers(dest="action", metavar="ACTION", required=True)
    check = actions.add_parser("check", help="read the sizes file and check it against the schema")
    check.add_argument("--file", type=Path, default=Path("design/sizes.toml"), help="default: %(default)s")
    check.set_defaults(handler=check_sizes)


def write_netlists(arguments):
    changed = []
    for cell in netlist.CELLS:
        committed = arguments.out / f"{cell}.spice"
        if arguments.check:
            fresh = netlist.text(cell, arguments.sizes)
            if not committed.is_file() or committed.read_text() != fresh:
                changed.append(str(committed))
        else:
            print(netlist.write(cell, arguments.sizes, arguments.out))
    if changed:
        print(f"tanvo: {', '.join(changed)} differs from what {arguments.sizes} gives; run tanvo netlist", file=sys.stderr)
        return FAILURE
    return 0


def add_netlist(parser):
    parser.add_argument("--sizes", type=Path, default=Path("design/sizes.toml"), help="default: %(default)s")
    parser.add_argument("--out", type=Path, default=Path("cells"), help="default: %(default)s")
    parser.add_argument("--check", action="store_true", help="compare the netlists in --out with fresh ones, write nothing")
    parser.set_defaults(handler=write_netlists)


def run_benches(arguments):
    results = bench.simulate(arguments.block, arguments.corner, arguments.folder, arguments.workers, arguments.param,
                             arguments.bench, arguments.samples, arguments.corners, arguments.cells)
    for (name, corner), found in results.items():
        if arguments.samples is None:
            print(f"{corner} {name}: " + ", ".join(f"{key} = {value:.4g}" for key, value in sorted(found.items())))
            continue
        print(f"{corner} {name}, {arguments.samples} mismatch samples:")
        print("  figure                 mean      sigma   sigma/mean      least   greatest")
        for key, (mean, sigma, least, greatest) in bench.spread(found).items():
            relative = f"{100 * sigma / abs(mean):9.1f}%" if mean else "        -"
            print(f"  {key:16} {mean:10.4g} {sigma:10.4g}  {relative}  {least:10.4g} {greatest:10.4g}")
    return 0


def count(text):
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a count of 1 or more")
    return int(text)


def samples_count(text):
    if not text.isdigit() or int(text) < 2:
        raise argparse.ArgumentTypeError(f"{text!r} is not a count of 2 or more")
    return int(text)


def add_runs(parser, what, folder):
    parser.add_argument("block", help=f"the block whose {what}, such as stage1")
    parser.add_argument("--corner", action="append", help="a corner of the corners file (repeat it); default: every corner")
    parser.add_argument("--corners", type=Path, default=bench.LIMITS,
                        help="the file whose [[corner]] entries are run, such as benches/crossings.toml; default: %(default)s")
    parser.add_argument("--workers", type=count, default=None, help="parallel ngspice runs; default: the cores")
    parser.add_argument("--folder", type=Path, default=Path(folder), help="default: %(default)s")


def add_cells(parser):
    parser.add_argument("--cells", action="append", type=Path, metavar="NETLIST",
                        help="run on this netlist of the block's cell instead of its schematic, such as an extracted one (repeat it)")


def add_sim(parser):
    add_runs(parser, "benches run", "build/sim")
    parser.add_argument("--param", action="append", metavar="NAME=VALUE", help="override a bench parameter, such as vcm=1.3 (repeat it)")
    parser.add_argument("--bench", action="append", help="run only this bench, such as stage1_load (repeat it); default: every bench")
    parser.add_argument("--samples", type=samples_count, default=None, help="mismatch samples with seeds 1 to N, printed as their spread")
    add_cells(parser)
    parser.set_defaults(handler=run_benches)


def run_law(arguments):
    found = bench.law(arguments.block, arguments.corner, arguments.folder, arguments.workers, arguments.corners)
    print("corner    span (dB)   largest distance from a straight line (dB)")
    for corner, points in found.items():
        span, error = law.straight_line_error([y for y, _ in points], [gain for _, gain in points])
        print(f"{corner:9} {span:9.2f}   {error:.2f}")
    print()
    print("y        " + " ".join(f"{corner:>8}" for corner in found))
    for index, (y, _) in enumerate(next(iter(found.values()))):
        print(f"{y:+.3f}   " + " ".join(f"{points[index][1]:8.2f}" for points in found.values()))
    return 0


def add_law(parser):
    add_runs(parser, "gain law runs", "build/law")
    parser.set_defaults(handler=run_law)


def setting_rows(loop, setting, width=6):
    """A row for each 0 dB crossing of a setting, the least gain margin on the first."""
    head = f"{loop:{width}} {setting.y:+.3f}  "
    if not setting.crosses:
        return [head + f"does not cross 0 dB, largest loop gain {setting.largest_db:.1f} dB"]
    if setting.gain_margins:
        frequency, margin = min(setting.gain_margins, key=lambda pair: pair[1])
        gain = f"{margin:.1f} at {frequency / 1e6:.3g} MHz"
    else:
        gain = "phase above -180 deg throughout"
    rows = []
    for index, (frequency, margin) in enumerate(setting.crossings):
        rows.append((head if index == 0 else " " * len(head)) + f"{frequency / 1e6:<14.3g} {margin:<19.1f}" + (gain if index == 0 else ""))
    return rows


def run_loop(arguments):
    found = loopbench.run(arguments.block, arguments.corner, arguments.folder, arguments.workers, arguments.corners,
                          arguments.cells)
    width = max([6] + [len(loop) for loops in found.values() for loop in loops])
    for corner, loops in found.items():
        print(f"{corner}")
        print(f"{'loop':{width}} y       0 dB at (MHz)  phase margin (deg) gain margin (dB)")
        for loop, settings in loops.items():
            for setting in settings:
                print("\n".join(setting_rows(loop, setting, width)))
        print()
    named = max([9] + [len(corner) for corner in found])
    print(f"{'corner':{named}} {'loop':{width}} least phase margin   least gain margin    settings that do not cross 0 dB")
    for corner, loops in found.items():
        for loop, settings in loops.items():
            worst = loopgain.worst(settings)
            phase = f"{worst['pm_deg']:.1f} deg at {worst['pm_y']:+.3f}" if "pm_deg" in worst else "none"
            gain = f"{worst['gm_db']:.1f} dB at {worst['gm_y']:+.3f}" if "gm_db" in worst else "none"
            missed = ", ".join(f"{setting.y:+.3f}" for setting in settings if not setting.crosses)
            print(f"{corner:{named}} {loop:{width}} {phase:20} {gain:20} {missed or '-'}")
    return 0


def add_loop(parser):
    add_runs(parser, "loop-gain runs", "build/loop")
    add_cells(parser)
    parser.set_defaults(handler=run_loop)


# each command adds its own arguments and sets a handler that returns the exit status
COMMANDS = {
    "sizes": (add_sizes, "the sizes file"),
    "netlist": (add_netlist, "write the schematic netlists from the sizes file"),
    "sim": (add_sim, "run a block's benches on its schematic"),
    "law": (add_law, "gain against the control input at every corner"),
    "loop": (add_loop, "margins of a block's common-mode loops at every corner"),
}


def parser():
    top = Parser(prog="tanvo", description="Sizing and proof of the Tanvo VGA.")
    top.add_argument("--version", action="version", version=f"tanvo {__version__}")
    commands = top.add_subparsers(dest="command", metavar="COMMAND", required=True)
    for name, (add, summary) in COMMANDS.items():
        add(commands.add_parser(name, help=summary, description=summary))
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments)
    except Error as error:
        print(f"tanvo: {error}", file=sys.stderr)
        return FAILURE


if __name__ == "__main__":
    sys.exit(main())
