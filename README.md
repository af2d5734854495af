# Tanvo

Tanvo sizes a fully differential three-stage variable-gain amplifier (VGA) on SKY130 and proves the result. The design is in [doc/](doc/): the variable-gain stage [doc/stage1.rst](doc/stage1.rst), the post amplifier [doc/post.rst](doc/post.rst), the extraction that the sign-off simulates [doc/extraction.rst](doc/extraction.rst) and the design review [doc/design_review.rst](doc/design_review.rst). The tool is the Python package `tanvo`: it writes the schematic netlists from `design/sizes.toml`, runs the benches on them in ngspice, and fits the gain law. Each cell is drawn by a Magic Tcl script in `layout/` from its netlist, and extracted with its wiring resistance and capacitance for the sign-off.

## Set-up

On a machine with the tools below, two commands do all the set-up. The first installs the package and runs the main job, which builds every netlist, layout and extraction and then simulates stage 1 and the post amplifier at tt and prints their figures:

    make setup main

The second runs the tests:

    make test

`.ci/run` is what CI runs: it installs what it uses, builds every netlist, layout and extraction from source, runs the tests, prints `signoff/pending` and runs the sign-off whole.

## Tools

| Tool | Use |
|---|---|
| `$PDK_ROOT` with `sky130A` | models, Magic technology and device generators, DRC and LVS set-up |
| ngspice | every simulation |
| Magic | layout, extraction |
| netgen | LVS |
| KLayout | DRC |
| Python 3.11 | the `tanvo` package, with NumPy, and pytest for the tests, from PyPI |
| `signoff` | the project's sign-off |

`signoff run signoff/vga.toml` is the sign-off. It runs the kit's DRC and LVS, matches the project's R and C extraction against the schematic, runs the benches on it at every locked corner and judges every row and planted fault. The last line it prints is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`, which is the list of what is not met or not built yet.

## Files

| Path | Contents |
|---|---|
| `design/sizes.toml` | every size, read by the netlist writer |
| `cells/` | schematic netlists, written by `tanvo netlist` (committed, regenerated and compared in CI) |
| `layout/` | Magic Tcl scripts, `lib.tcl` shared by the cells, `extract.tcl` for the R and C extraction |
| `benches/` | ngspice benches, run by `signoff` on the extracted netlist and by `tanvo sim` on the schematic |
| `signoff/` | sign-off configuration, the locked specification table and the pending list |
| `tanvo/` | the tool |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design, its review and its figures |

## Commands

| Command | Does |
|---|---|
| `tanvo netlist [--check]` | writes `cells/*.spice` from the sizes file, or compares them with it |
| `tanvo sizes check` | reads and checks the sizes file |
| `tanvo sim BLOCK [--corner C] [--param NAME=VALUE] [--bench B] [--samples N]` | runs the benches of `stage1` or `post` on the schematic, or N mismatch samples of them printed as their spread |
| `tanvo law stage1` | gain against the control input y at 21 settings and every corner, with its span and its distance from a straight line |
| `tanvo loop BLOCK [--corner C] [--workers N]` | phase and gain margins of each loop at every corner, cut at its amplifier output: the stage-1 level and share loops at 11 settings of y, the post amplifier's CMFB and tail-reference loops |
| `make layouts` | draws every cell into `build/gds/` |
| `make extracted` | extracts every drawn cell with its wiring resistance into `build/rc/`, the netlists that the sign-off simulates |
| `make full-extraction` | writes the netlists with every resistor kept, for `signoff sim ... -D extraction=.full` |
| `make signoff` | builds, then runs the sign-off |

## Sign-off time on two cores

At commit 29fa9a0, in a fresh clone with an empty HOME, `taskset -c 0,1 .ci/run` took 33 min 17 s, of which the benches on the extracted netlists of stage 1 and the post amplifier (five corners and forty mismatch samples) took 1952 s. At commit 1345694, with stage 1 alone and twenty mismatch samples, it took 29 min 11 s. At commit 5f46ba7, before the loop-gain, code-step and VCM-step benches and the mismatch samples at ss_cold, it took 15 min 48 s.
