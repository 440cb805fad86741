# Benches

Each measurement has one xschem testbench under `xschem/tb/`, with its control script shown on the sheet. `make views` netlists it into `build/benches/NAME.spice`, a plain ngspice deck that the sign-off runs on the R+C extracted cell at every corner. The deck instantiates the cell by name and takes every level from `{vdd}`. The sign-off supplies the models, the temperature and the supply, and drops the deck's copy of the cell.

## Butterfly benches

| Bench | Cell | Stimulus | Figures |
|---|---|---|---|
| hold_8t | sram8t | WL and RWL at 0, BL, BLB and RBL at VDD | supply, snm, snm_square, method_delta |
| read_6t | sram6t | WL, BL and BLB at VDD | supply, snm, snm_square, method_delta |
| read_8t | sram8t | RWL, RBL, BL and BLB at VDD, WL at 0 | supply, snm |

Every deck first takes an operating point and prints the voltage at the cell's VDD pin as `supply`. The butterfly steps then run on that supply, so the same code serves 1.2 V and the 0.45 V runs of retention_snm.

### Rotated-axis SNM

`benches/snm_rotated.inc` is the first method, after Seevinck. The sheet carries two behavioural sources, one that drives a node to V(QB) + sqrt(2) u and one that drives a node to V(Q) - sqrt(2) u, each joined to its storage node through a resistor that the script sets to 1 mOhm or 1e15 Ohm. Two DC sweeps of u over 401 points from -V/sqrt(2) to V/sqrt(2) trace the two inverters of the intact extracted cell on one grid. The difference of the two curves along the rotated v axis is taken point by point.

The lobes are the runs of positive and of negative difference on either side of the crossing where the difference falls through zero, which is the metastable point, each up to the next crossing. The side of the largest square in a lobe is the greatest difference in it over sqrt(2), and `snm` is the smaller side. Past the stable points the curves of a read part again into slivers with the sign of the other lobe, and those are not part of the eye (see the findings of the butterfly benches in the design review). A monostable cell has no such crossing and gives an SNM of 0.

### Square search on the raw curves

`benches/butterfly_raw.inc` forces Q and then QB from 0 to the supply in 1 mV steps through a second pair of sources and resistors, and writes the points to `butterfly_q.txt` and `butterfly_qb.txt` in the run folder. After each run of hold_8t and read_6t the sign-off calls `benches/snm_square.py`, which shares no code with the first method. It reads the two curves, checks that each is monotonic, and searches for the largest axis-aligned square in each lobe of the eye. Its candidate corners are every raw point of both curves and 20001 diagonals x - y = c across the span that both curves cover. It prints `snm_square` and `method_delta`, the absolute difference from the `snm` that the deck printed.

The script exits with status 1, and prints no figure, on a missing, short or garbled points file, a curve that rises by more than 1 mV, a missing lobe, or a run log without `snm`.

## Deck lint

`checks/deck_lint.py` runs on every built deck in `make views`, which fails on the first deck that breaks a rule and names its line. A deck holds no `.temp`, no `.lib`, no `.param` that sets vdd, no `option temp` in its control script and no CACE token. Every level of an independent voltage source is 0 or an expression of `{vdd}`. The lint does not read the files that a deck includes.

Rows of our own in `signoff/sram.toml` hold each bench's `supply` within 1 mV of the corner's 1.2 V, and hold_8t's within 1 mV of 0.45 V in the retention_snm runs. A deck that runs on a supply of its own fails them.

## Results

The figures below come from `signoff run signoff/sram.toml` on the working tree on top of commit c5a91eb, with the benches of this note.

| Row | Figure | Limit | Worst | Corner |
|---|---|---|---|---|
| hold_snm | hold_8t.snm | at least 300 mV | 416.4 mV | ff_hot |
| read_snm_6t | read_6t.snm | at least 120 mV | 173.0 mV | fs_hot |
| read_snm_6t_mc | read_6t.snm, mean minus 3 sigma of 40 samples | at least 40 mV | 195.9 mV | tt |
| retention_snm | hold_8t.snm at 0.45 V | at least 30 mV | 146.5 mV | fs_hot |
| snm_methods_hold | hold_8t.method_delta | at most 5 mV | 0.059 mV | ss_cold |
| snm_methods_read | read_6t.method_delta | at most 5 mV | 0.064 mV | fs_cold |
| read_snm_8t (stretch) | read_8t.snm | at least 300 mV | 416.4 mV | ff_hot |

The 40 mismatch samples of read_6t at tt have a mean of 227.7 mV and a sigma of 10.6 mV. The read port of sram8t does not load the storage nodes, so read_8t gives the hold figure to within 0.1 mV.

The plan's schematic estimate gave a hold SNM near 450 mV at 1.2 V and near 145 mV at 0.45 V, and a read SNM of about 175 mV at fs, 125 C. The extracted cells read 479.1 mV at tt and 416.4 mV at ff_hot in hold, 146.5 mV at 0.45 V and fs_hot, and 173.0 mV in a read at fs_hot. The hold figure at ff_hot lies 34 mV under the estimate. The same bench on the schematic netlist (`signoff sim signoff/sram.toml hold_8t --schematic --corner tt`) reads 479.2 mV at 1.2 V and 180.0 mV at 0.45 V, within 0.1 mV of the extracted cell, so the wiring does not account for it. The estimate did not name the corner of its hold figure, and at tt the cell lies 29 mV above it. We take the low figure at ff_hot to come from the lower thresholds and gain of fast devices at 125 C, which narrow the lobes, but we have not run a sweep that isolates it.
