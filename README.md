# ViaLatch

## 1 Design

ViaLatch is a standard-cell library for the clock network of a low-power block in IHP SG13G2. It is built on a 7-track template of its own: cells are 2.94 um high, which is 7 Metal1 pitches of 0.42 um, and sit on `vialatch_site`, 0.48 um wide. The template does not abut sg13g2_stdcell. Cells carry no well ties, and `vi_tap` ties the wells in every row.

Every transistor layout is generated from the cell's hand-written schematic (`cells/NAME.spice`) by `vialatch-gen`, a C++17 program. It places the devices with the z3 SMT solver under sharing, pitches and alignment alone, builds a grid graph of poly, Metal1 and Metal2 from the placement, searches whole candidate routes of each net on it, and lets z3 choose one candidate for each net with no two conflicting, giving the nets of an unsatisfiable choice new candidates in negotiation rounds. It routes the cell's target width first (the width of the kit cell named by `--kit-cell`, or one given by `--target-sites`) and then the narrower widths, minimises the wire length over the candidates, and writes GDS, a LEF abstract and a solve report. Rule values are read by name from the kit's rule file at run time, and the one rule that file leaves out (M2.c1) from the kit's full DRC deck, so no rule value is retyped. A second program, `vialatch-enum`, which shares no source with the generator, confirms the placement optimum of every cell of 8 transistors or fewer by enumerating every order and orientation, and checks each routed width against its own least width and the cell's LEF. The layouts are judged by the kit's DRC and LVS decks through `signoff`.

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

`PDK_ROOT` must point at the folder that holds `ihp-sg13g2` (`/opt/pdk` on the project's machines). `make cases` generates the layouts of the routing cases of this part of build step 3 (case_nand2, case_split_stacks, case_one_column_pin, case_inverter_pair and case_mux2_tg), each first at its target width and then from its placement optimum up to 10 sites, `make prove-cases` checks their routed widths and LEF sizes with the enumerator, and `signoff run signoff/cases.toml --only drc,lvs,lef,abutment` judges them. A case that does not route leaves no layout, and its rows in `signoff/pending` give the measured reason; the latch-sized cases are not routed yet. `.ci/run` installs the Debian packages, runs the stages above one by one, prints the elapsed time of each and prints the pending list.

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
