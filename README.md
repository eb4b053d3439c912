# ViaLatch

## 1 Design

ViaLatch is a standard-cell library for the clock network of a low-power block in IHP SG13G2. It is built on a 7-track template of its own: cells are 2.94 um high, which is 7 Metal1 pitches of 0.42 um, and sit on `vialatch_site`, 0.48 um wide. The template does not abut sg13g2_stdcell. Cells carry no well ties, and `vi_tap` ties the wells in every row.

Every transistor layout is generated from the cell's hand-written schematic (`cells/NAME.spice`) by `vialatch-gen`, a C++17 program that places the devices with the z3 SMT solver under pad, wall and density rules that keep nets from being trapped, routes them by letting z3 choose one option for each route part of each net (trunks, stubs, contacts, gate pads with offsets, poly bars, access points), and writes GDS, a LEF abstract and a solve report. A cell that does not route in Metal1 and poly at the width of the kit cell named by `--kit-cell` (or, with none named, at its largest width) may carry a wall net's crossing of the gap on a vertical Metal2 segment (a Metal2 wall), which its LEF covers with an obstruction on that track. Rule values are read by name from the kit's rule file at run time, and the one rule that file leaves out (M2.c1) from the kit's full DRC deck, so no rule value is retyped. A second program, `vialatch-enum`, which shares no source with the generator, confirms the placement optimum of every cell of 8 transistors or fewer by enumerating every order and orientation. The layouts are judged by the kit's DRC and LVS decks through `signoff`.

The cells of the current build are listed in the table below. Widths are those of the generated layouts.

| Cell | Function | Width (sites) | Nearest kit cell |
|---|---|---|---|
| vi_tap | N+ tie to VDD, P+ tie to VSS | 3 | none |
| vi_fill_1 | fill | 1 | sg13g2_fill_1 |
| vi_fill_2 | fill | 2 | sg13g2_fill_2 |
| vi_tie | constant HI and LO in one cell | 4 | sg13g2_tiehi, sg13g2_tielo |
| vi_inv_1 | Y = !A | 3 | sg13g2_inv_1 |

The latches, clock gate and clock multiplexer follow in later steps. Every item that is not met yet is listed in `signoff/pending`, which CI prints on every run.

## 2 Build and test

Two commands are used on a fresh machine.

    make        # virtual environment, generator, cells, placement proof, read-back and signoff run
    make test   # ctest (generator unit tests) and pytest

`PDK_ROOT` must point at the folder that holds `ihp-sg13g2` (`/opt/pdk` on the project's machines). `make cases` generates the layouts of the generator's routing cases, trying the cases of 8 transistors or fewer up to 10 sites and the larger ones at their kit cell's width alone, with 2 placements a width for case_latch8 and the larger ones, and case_wall_inverter with a Metal2 wall by choice (`--metal2-wall`), and `signoff run signoff/cases.toml --only drc,lvs,lef,abutment` judges them. A case that does not route leaves no layout, and its rows in `signoff/pending` give the measured reason. `.ci/run` installs the Debian packages, runs the stages above one by one, prints the elapsed time of each and prints the pending list.

## 3 Required tools

The tools below must be on the machine. The Python packages are installed into `build/venv` from `requirements.txt`.

| Tool or package | Source | Use |
|---|---|---|
| `signoff` | the project's machines | DRC, LVS, extraction, LEF, abutment and specification checks |
| IHP SG13G2 PDK | `$PDK_ROOT/ihp-sg13g2` | rule values, layer numbers, models, DRC and LVS decks |
| z3-solver 4.13.3.0 | PyPI | `z3++.h` and `libz3` for the generator |
| nlohmann-json3-dev, libgtest-dev | Debian | JSON reader and unit tests of the generator |
| cmake, g++ | Debian | generator build |
| klayout, pytest | PyPI | GDS read-back and tests |

Every package that the plan names is served by its registry, so no substitute is used. The z3 headers and library are taken from the z3-solver wheel, not from Debian's libz3-dev, so that the solver version is pinned with the Python packages.

`signoff` is the project's sign-off. A run is signed off only when its last line is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that every failing item is on the pending list.

## 4 Repository

The folders are listed below.

| Path | Contents |
|---|---|
| `gen/` | generator and enumerator sources, unit tests, CMake project |
| `tech/` | cell template (`template.json`) and site LEF |
| `cells/` | schematic and Verilog model of each cell |
| `char/` | read-back checker (Python) |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | template, cells, budget and design-review tables |
| `tests/` | pytest tests, placement cases, planted faults |
| `.ci/run` | CI entry point |

GDS, LEF and solve reports are written under `build/` and are not committed.
