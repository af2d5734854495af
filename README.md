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
| `tanvo sim post --corners benches/crossings.toml --cells build/rc/vga_post.spice` | the same at the corners of the crossings study (the supply 5% low and high, the crossed processes and the opposite passive corners), here on the extracted netlist; `tanvo loop` takes both options too |
| `tanvo law stage1` | gain against the control input y at 21 settings and every corner, with its span and its distance from a straight line |
| `tanvo loop BLOCK [--corner C] [--workers N]` | phase and gain margins of each loop at every corner, cut at its amplifier output: the stage-1 level and share loops at 11 settings of y, the post amplifier's CMFB and tail-reference loops |
| `make layouts` | draws every cell into `build/gds/` |
| `make extracted` | extracts every drawn cell with its wiring resistance into `build/rc/`, the netlists that the sign-off simulates |
| `make full-extraction` | writes the netlists with every resistor kept, for `signoff sim ... -D extraction=.full` |
| `make signoff` | builds, then runs the sign-off |

## Sign-off time on two cores

At commit 93bc865, in a fresh clone with an empty HOME, `taskset -c 0,1 .ci/run` took 22 min 17 s, of which the benches on the R and C extractions of stage 1 and the post amplifier took 1281 s. The post amplifier's rows at 1.71 V added about 2 minutes to the 19 min 13 s of commit 243dded. At commit 1c822ef, the first on the R and C extraction and with the benches in their earlier form, it took 65 min 28 s, over the CI budget of 60 minutes. At commit 29fa9a0, on capacitance alone, it took 33 min 17 s.

The table gives the seconds of each bench's run at each corner in that run at 93bc865, from the times of each run's files in `build/signoff/vga/spec`. Each ngspice run has one thread and two runs share the two cores, so these are CPU seconds. Where two figures are given, the second is at 1.71 V. The last column gives the mismatch samples and their seconds together.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | Mismatch samples |
|---|---|---|---|---|---|---|
| `stage1_ac` | 52 | 55 | 35 | 42 | 34 | |
| `stage1_ends` | | | | | | 10 at tt, 39 s; 10 at ss_cold, 40 s |
| `stage1_hd3` | 109 | 122 | 94 | 114 | 99 | |
| `stage1_step` | 70 | 70 | 52 | 61 | 57 | |
| `stage1_codestep` | 7 | 6 | 6 | 5 | 6 | |
| `stage1_law` | 37 | 38 | 27 | 36 | 26 | |
| `stage1_loop` | 86 | 94 | 69 | 87 | 79 | |
| `post_ac` | 7 / 6 | 3 / 5 | 3 / 5 | 6 / 5 | 7 / 6 | 10 at ff_cold, 66 s |
| `post_hd3` | 40 / 41 | 39 / 42 | 38 / 40 | 45 / 42 | 48 / 42 | |
| `post_loop` | 24 / 20 | 25 / 18 | 19 / 25 | 26 / 27 | 28 / 24 | |

The transient benches were shortened for this budget. Their comparisons with the earlier forms are in the descriptions of stage 1 (HD3 near 0 dB, Common-mode steps) and of the post amplifier (Benches).
