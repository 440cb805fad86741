# nest-cells

nest-cells is a Magic Tcl library of SRAM layout primitives for the IHP SG13G2 process, with the bitcells and the array built from them. The binding block is an 8T retention cell, a 6T core of 1.2 V devices with a two-transistor read port on its own word line RWL and read bitline RBL. A plain 6T cell with the same core carries the read-stability rows of the specification, a Schmitt-trigger 10T cell is the next release's retention cell, and an 8x8 array tiled from the 8T carries the transistor-level pattern test. A row pair of 64 8T cells with its word-line drivers is the first slice of the next release's 64x64 array.

## Design

We draw every cell under the kit's ordinary logic rules with no memory marker layer, so the full KLayout deck applies.

| Folder | What it holds |
|---|---|
| `magic/prims/` | the primitives xpair, stpair, access, readstack, tapstrap, wldriver, guardring and tiler, one Tcl proc per file, each painting at an origin and orientation and returning its box and pin centres |
| `magic/rules/` | the kit's layer names and rule values, the one place that knows the kit |
| `magic/cells/` | the builders of the cells and `sizes.tcl`, the device sizes of every cell |
| `xschem/` | the schematic and symbol of each cell, and under `tb/` one testbench sheet per bench |
| `benches/` | what the decks and the sign-off share, the SNM methods, the write trip, the pattern and its reader |
| `checks/` | our own checks, the latch-up, wide-metal and guard-ring checks in KLayout Python, the deck lint, the retention grid check and the CACE checks |
| `cace/` | the CACE datasheet of each cell and a thin template per bench |
| `views/` | the committed LEF views and the behavioural Verilog of the cells |
| `signoff/` | the sign-off's configurations, the locked limits and the pending list |
| `study/` | the sweeps of the reference paper, the variant command and the retention sizing |
| `doc/` | the cell floor plans, the benches, the study, the datasheets and the design review |

Device sizes are parameters of the primitives, set for every cell in `magic/cells/sizes.tcl`, and `make views` fails when a schematic netlist carries other sizes, so the layout and the schematic change together. The bitcells are thin and point-symmetric, with the diffusion strips running up the cell and the gates across it. `doc/cells.md` gives their floor plans and pitch sums, and `doc/benches.md` the benches, the SNM methods and the inventory of test cases. `make views` and CI never write `views/`, so we run `make lef-views` and commit the LEF views with every change to a layout, and the sign-off's rebuilt check fails on a view that differs from a fresh build. Everything under `build/` is made and never committed. The datasheets and the study's files name the command and commit that made them, and each generated sheet is committed beside the script that writes it.

## Cells

| Cell | Devices | Ports | State |
|---|---|---|---|
| sram6t | 6 | BL BLB WL Q QB VDD VSS | built |
| sram8t | 8 | BL BLB WL RWL RBL Q QB VDD VSS | built |
| sram10t | 10 | BL BLB WL Q QB VDD VSS | built, with its LEF, Verilog model, CACE datasheet, mismatch runs and study against the 8T |
| array8x8 | 512 | WL0..7 RWL0..7 BL0..7 BLB0..7 RBL0..7 VDD VSS | built |
| rowpair64 | 1040 | VDD VSS WS0 RS0 WS1 RS1 BL0..63 BLB0..63 RBL0..63 | built and signed off in `signoff/array64.toml`, without views |
| column64 | 512 | VDD VSS WL0..63 RWL0..63 BL0 BLB0 RBL0 | built and signed off in `signoff/array64.toml`, without views |

Q and QB are labelled ports, so a bench can force a storage node of the extracted cell without breaking the loop. The read stack of sram8t is two series NMOS from RBL to VSS, gated by RWL and QB, so RBL reads Q directly. In array8x8 the Q and QB nets of the instances are internal, and the 64 Q nets carry plain labels in the top cell under the schematic's names, so a bench can set them by `.ic` even on a faulted layout. The tiler mirrors its columns and rows, joins the VSS rails with vertical Metal4 straps and the VDD lines of the columns with Metal3 buses beyond the ring, and wraps the array in a guard ring, and `doc/cells.md` gives its floor plan.

## Tools

- Magic, KLayout and netgen
- xschem
- ngspice 45
- Icarus Verilog (iverilog and vvp)
- the IHP SG13G2 kit under `PDK_ROOT`, with `PDK=ihp-sg13g2`
- Python 3, with a virtual environment `.venv` made from `requirements.txt` (KLayout's Python module, numpy, matplotlib, pytest and CACE 2.13.0), which `make` and `make test` create where it is missing and build afresh when the file changes
- tclsh with the tcltest package
- `signoff`, the sign-off command installed on the machine

## Build and test

```sh
make
make test
```

`make` builds every layout, netlist and view. `make test` runs the test sets below. The section "Test cases" of `doc/benches.md` lists what each set covers and the cases under `tests/cases/` that it reads.

| Set | Run by | What it covers |
|---|---|---|
| tcltest | `make test`, `tests/run.tcl` under Magic | bad input to every primitive, the schematic size check, the pitch of each cell against its sums, the tiler |
| pytest | `make test`, `tests/test_*.py` | our layout checks, the deck lint, the SNM square search, the pattern reader, the model check, the study's trend and agreement checks, the variant command's input and checks, the retention sizing's pick, the start states of the benches, the CACE scripts, and the surviving layout faults |
| layout checks | `make test`, `make check-layouts` | latch-up, wide metal and the guard ring on every built layout |
| retention grid | `make test`, `make check-retention-grid` | the retention search against hold_8t at 0.45 V |
| CACE hold | `make test`, `make check-cace-hold` | CACE against `signoff sim` on hold_8t at ff_hot and 0.45 V |
| model | CI after the sign-off, `make check-model` | the Verilog array model against the words of the tt pattern run, and the 10T model through the 16 steps of `benches/sram10t_steps.v` |
| variant | CI after the sign-off, `make check-variant` | the drawn sizes through the variant command against the sign-off at tt, and the twin check |
| short study | CI after the sign-off, `make study-short` | the cell-ratio and pull-up sweeps at tt with their trend and agreement checks |

| Target | What it does |
|---|---|
| `make` | builds every layout, netlist and view |
| `make views` | builds the layouts, netlists, bench decks and views without the datasheets, including the deck parts that the CACE templates read, and lints every deck, template and CACE datasheet |
| `make test` | runs the tcltest and pytest cases, the layout checks on every built layout, the retention grid check and the CACE comparison |
| `make check-retention-grid` | compares the retention search with hold_8t at 0.45 V |
| `make bench-pattern` | runs the pattern deck once at ss_cold through `signoff sim` and prints its wall time and points, a benchmark and not a timed test |
| `make lef-views` | builds the LEF of every cell and copies it into `views/lef/` |
| `make slices` | builds the layouts and netlists of rowpair64 and column64 and the wordline_64 and bitline_64 decks, which `signoff/array64.toml` reads |
| `make check-model` | runs the pattern on the Verilog model and compares every word with the tt pattern run of the last sign-off, or with the file that `WORDS` names |
| `make check-cace-hold` | compares CACE with `signoff sim` on hold_8t at ff_hot and 0.45 V, and reads the netlist that CACE ran |
| `make datasheets` | runs the sign-off's rows, then CACE on every cell at every point of its rows, and writes `doc/datasheets/CELL.md` where every figure and verdict agrees with the sign-off's |
| `make variant NAME=... SIZES="..."` | draws, checks, extracts and measures a bitcell variant and writes its margins table, see "Redraw a variant" |
| `make check-variant` | runs the drawn sizes through the variant command at tt and compares every figure with the last sign-off run, then runs the twin check |
| `make check-variant-twin` | runs hold_8t at tt on the drawn sizes and on pd060, and fails when the two agree within 1 mV |
| `make clean` | removes `build/` |

`CACE_JOBS` sets how many simulations run at once in `make datasheets`, 3 by default. CI runs `.ci/run`, which installs what it uses, runs `make views`, `make test`, the whole sign-off, `make slices` and the whole sign-off of the slices, `make check-model`, `make check-variant` and `make study-short`, then prints `signoff/pending` and the wall time of each step.

## Redraw a variant

Our users redraw a bitcell variant and re-measure its margins. One command takes a set of sizes to the margins of the variant.

```sh
make variant NAME=pd060 SIZES="pulldown_width 0.60"
```

It draws every bitcell that uses one of those sizes into `build/variants/NAME/`, sram6t, sram8t and sram10t unless `CELLS` names fewer, passes them through DRC, LVS and R+C extraction with `signoff/variant.toml`, runs every bench of the specification at the corners and samples of its rows, and writes `build/variants/NAME/margins.md`, every row's worst figure beside the drawn cell's from the last sign-off run, with the run folders of both. `ARRAY=1` also tiles the 8x8 array and runs the pattern, `DATASHEET=1` adds a CACE datasheet of each cell, `VARIANT_JOBS` sets the cores, 4 by default, and `SIGNOFF_SPEC` the sign-off run to compare with.

The sizes are `pulldown_width`, `access_width`, `pullup_width`, `read_width` and `length`, and `pullup_length`, which follows `length` unless given, and for the 10T `st_pulldown_width`, `st_feedback_width` and `st_pullup_width`. A bitcell that `CELLS` leaves out is copied as drawn, since the configuration lists all three, and none of its benches runs. A variant that misses a row is a result, and the command ends with status 0. It fails only when a step cannot run, and its message names the step. It refuses bad input before anything is drawn: an unknown size name, a size given twice, a value that is not a finite number, a width off the 5 nm grid or below the kit's least width of 0.15 um, a length below 0.13 um, an access width or length off the 10 nm grid, a size above the 1000 um that the builder draws, a pull-up length below the other devices' length, a NAME with a path or a space in it, an empty SIZES, an unknown, repeated or empty CELLS, a size that no cell of CELLS is drawn with, and `ARRAY=1` without sram8t. The section "Variant example" of `doc/benches.md` gives the margins of the runs below and the command's run times. A single cell is drawn with other sizes into a folder of its own with `CELL=sram6t SIZES="pulldown_width 0.60" BUILD_DIR=/tmp/variant magic -dnull -noconsole -norcfile magic/build.tcl`, where BUILD_DIR is an absolute path.

| Variant | Command | Result | Run |
|---|---|---|---|
| pd060 | `make variant NAME=pd060 SIZES="pulldown_width 0.60"` | every binding row met, read SNM of the 6T up by 18.9 mV at ff_hot, standby of the 8T up by 9.3 pA | commit 4f1b80d, 292 s on 2 cores |
| stpd060 | `make variant NAME=stpd060 SIZES="st_pulldown_width 0.60" CELLS=sram10t` | every binding 10T row met, worst DRV down from 187.5 to 176.6 mV at sf_hot, standby up from 41.1 to 55.0 pA, the cell 0.30 um wider | commit e55200f, 165 s on 2 cores |

## Studies

`study/sweep.py` draws each size variant of the reference paper's sweeps into `build/study/VARIANT/`, passes it through DRC and LVS and measures it through `signoff sim study/study.toml`. `study/report.py` writes `doc/study.md` from `study/study.md.in` and the CSV files and plots under `doc/study/`, which are generated and committed. The studies that need a worst corner take it from the last sign-off run's `values.csv`, or the one that `SIGNOFF_SPEC` names.

| Target | What it does |
|---|---|
| `make study` | runs every sweep, `make mc` and the 10T against the 8T, draws the plots, runs the trend checks and writes `doc/study.md`, comparing with the sign-off run in `SIGNOFF_SPEC`, the last local one by default, which `SIGNOFF_RUN` names |
| `make mc N=1000` | runs read_6t, hold_8t, read_10t and hold_10t over N fixed-seed mismatch samples at tt, and retention_8t and retention_10t over the same samples at tt and at each one's worst corner, with hold_8t and hold_10t at the supply that keeps 99% of 4096-cell arrays |
| `make retention-sizing` | redraws the 8T at six pull-ups through `study/variant.py`, runs retention_8t over 40 samples at each one's two worst DRV corners and leakage_8t at its 99% retention supply, and picks the pull-up by the bars of `doc/cells.md`, section "Pull-up sizing"; outside CI, 23 minutes on 7 cores at commit 5b275ee |
| `make study-short` | runs the cell-ratio and pull-up sweeps at tt with their trend checks and the agreement at tt, as CI does after the sign-off |

`STUDY_JOBS` sets how many variants and sweeps run at once, each on one core, 4 by default.

## Sign-off

From the project root we run

```sh
signoff run signoff/sram.toml
make slices
signoff run signoff/array64.toml
```

The first checks each cell with the kit's DRC, Magic extraction with netgen LVS and R+C parasitic extraction, applies the faults under `tests/faults/`, and compares the limits with the locked copy. The second does the same for the 64-cell slices of the next release, which have a configuration of their own, so that the faults of the first never check them again. Its lef check judges each committed LEF view against its layout, and its rebuilt check fails on a committed view that differs from a fresh build. Only a last line of `SIGNOFF PASS` means the design is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands on the pending list `signoff/pending`, and the design is not signed off.

Figures come only from sign-off runs and are quoted with the run that made them, never in this file. The findings of the design review and what covers each are tabled in `doc/design_review.rst`.
