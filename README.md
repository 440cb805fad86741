# nest-cells

nest-cells is a Magic Tcl library of SRAM layout primitives for the IHP SG13G2 process, with the bitcells built from them. The binding block is an 8T retention cell. It is a 6T core of 1.2 V devices with a two-transistor read port on its own word line RWL and read bitline RBL. A plain 6T cell with the same core carries the read-stability rows of the specification. An 8x8 array tiled from the 8T cell comes later and will carry the transistor-level pattern test.

## Design

We draw every cell under the kit's ordinary logic rules with no memory marker layer, so the full KLayout deck applies.

- `magic/prims/` holds the primitives, one Tcl proc per file. A proc paints at a given origin and orientation and returns a dict with its bounding box and pin centres.
- `magic/rules/ihp-sg13g2.tcl` is the one place that knows the kit. Layer names and rule values come from it and never appear in a primitive.
- `magic/cells/` holds the builders, which place primitives and write `build/mag/CELL.mag` and `build/gds/CELL.gds`.
- `xschem/` holds the schematic and symbol of each bitcell, netlisted into `build/spice/CELL.spice` for LVS.

The primitives built so far are xpair, access, readstack and tapstrap. Device sizes are parameters of the primitives, set for every cell in `magic/cells/sizes.tcl`. `make views` fails when a schematic netlist carries other sizes, so the layout and the schematic change together. Each bitcell carries its substrate ties on its bottom corners and its NWell ties on its top corners, drawn by tapstrap at its shortest length and shared by the four cells that meet at a corner, so a lone cell passes the latch-up rules. `doc/cells.md` describes the floor plan of the cells. Everything under `build/` is made and never committed.

## Cells

| Cell | Devices | Ports | State |
|---|---|---|---|
| sram6t | 6 | BL BLB WL Q QB VDD VSS | built |
| sram8t | 8 | BL BLB WL RWL RBL Q QB VDD VSS | built |
| array8x8 | 512 | WL0..7 BL0..7 BLB0..7 RWL0..7 RBL0..7 VDD VSS | not built yet |

Q and QB are labelled ports, so a bench can force a storage node of the extracted cell without breaking the loop. The read stack of sram8t is two series NMOS from RBL to VSS, gated by RWL and QB, so RBL reads Q directly.

## Tools

- Magic, KLayout and netgen
- xschem
- ngspice 45
- the IHP SG13G2 kit under `PDK_ROOT`, with `PDK=ihp-sg13g2`
- Python 3, with a virtual environment made from `requirements.txt`
- tclsh with the tcltest package
- `signoff`, the sign-off command installed on the machine

## Build and test

```sh
make
make test
```

`make` is the main job. It builds every layout, netlist and view, and the datasheets come in a later step. `make test` runs the tcltest cases. They give the primitives bad input, run the schematic size check on its own cases and compare the pitch of both cells with the sums in `doc/cells.md`. Its last line reads `N passed, N failed`.

| Target | What it does |
|---|---|
| `make` | builds every layout, netlist and view |
| `make views` | builds the layouts, netlists and views without the datasheets |
| `make test` | runs the tcltest cases |
| `make clean` | removes `build/` |

A variant for a study is drawn with other sizes into its own folder, for example `CELL=sram6t SIZES="pulldown_width 0.60" BUILD_DIR=/tmp/variant magic -dnull -noconsole -norcfile magic/build.tcl`.

CI runs `.ci/run`. It installs what it uses, runs `make views`, `make test` and the whole sign-off, then prints `signoff/pending` and the wall time of each step.

## Sign-off

From the project root we run

```sh
signoff run signoff/sram.toml
```

It checks each cell with the kit's DRC, Magic extraction with netgen LVS and parasitic extraction, applies the faults under `tests/faults/`, and compares the limits with the locked copy. Only a last line of `SIGNOFF PASS` means the design is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands on the pending list `signoff/pending`, and the design is not signed off.

Figures come only from sign-off runs and are quoted with the run that made them, never in this file. The findings of the design review and what covers each are tabled in `doc/design_review.rst`.
