# array8x8

`make datasheets` generated this datasheet on commit dec202f, and a new run of the command replaces it. CACE 2.13.0 ran every row of the specification for array8x8 from `cace/array8x8.yaml` on the netlist that the sign-off extracts with R and C (`signoff extract`, then `cace -s rcx`). Every figure and every verdict below agrees with `signoff run signoff/sram.toml --only spec` on the same tree.

## Design

8x8 array of sram8t with Metal4 supply straps and a guard ring.

| Pin | Type | Direction | Description |
|---|---|---|---|
| WL[7:0] | signal | input | write word lines of the rows |
| RWL[7:0] | signal | input | read word lines of the rows |
| BL[7:0] | signal | inout | write bitlines of the columns on the Q side |
| BLB[7:0] | signal | inout | write bitlines of the columns on the QB side |
| RBL[7:0] | signal | inout | read bitlines of the columns |
| VDD | power | inout | supply, on the Metal4 straps |
| VSS | ground | inout | ground, on the Metal4 straps |

## Conditions

The rows run at the corners below, each with its MOS corner, temperature and supply, unless the point that a row names sets another supply or temperature.

| Corner | MOS corner | Temperature | Supply |
|---|---|---|---|
| tt | mos_tt | 27 C | 1.2 V |
| ss_cold | mos_ss | -40 C | 1.2 V |
| ff_hot | mos_ff | 125 C | 1.2 V |
| sf_cold | mos_sf | -40 C | 1.2 V |
| fs_hot | mos_fs | 125 C | 1.2 V |

## Results

Each row gives its worst figure, the one nearest its limit over the points that the row names. A stretch row is printed and gates nothing.

| Row | Figure | Limit | Worst | Where | Status | Path |
|---|---|---|---|---|---|---|
| pattern | pattern_8x8.errors | at most 0 bits | 0 bits | tt | met | CACE, ngspice on pattern_8x8.sch |
| supply_pattern_8x8 | pattern_8x8.supply | at least 1199 mV, at most 1201 mV | 1200 mV | tt | met | CACE, ngspice on pattern_8x8.sch |

The rows measure the following.

- pattern: bits read back wrong in the 16-cycle write-then-read pattern on all-zeros, all-ones and checkerboard words.
- supply_pattern_8x8: supply at the VDD pin of the array in pattern_8x8, within 1 mV of the corner's 1.2 V.

## Every point

Each figure at every point that its row names, beside the largest difference from the figure of the sign-off at the same point.

| Row | Where | Figure | Difference from the sign-off |
|---|---|---|---|
| pattern | tt | 0 bits | 0 bits |
| pattern | ss_cold | 0 bits | 0 bits |
| pattern | ff_hot | 0 bits | 0 bits |
| pattern | sf_cold | 0 bits | 0 bits |
| pattern | fs_hot | 0 bits | 0 bits |
| supply_pattern_8x8 | tt | 1200 mV | 0 mV |
| supply_pattern_8x8 | ss_cold | 1200 mV | 0 mV |
| supply_pattern_8x8 | ff_hot | 1200 mV | 0 mV |
| supply_pattern_8x8 | sf_cold | 1200 mV | 0 mV |
| supply_pattern_8x8 | fs_hot | 1200 mV | 0 mV |

## Paths

Every bench ran under CACE, through ngspice on its template under `cace/templates/`, which includes the built deck of the bench and runs its control script. No bench needed the plain-ngspice fallback.
