# sram8t

`make datasheets` generated this datasheet on commit dec202f, and a new run of the command replaces it. CACE 2.13.0 ran every row of the specification for sram8t from `cace/sram8t.yaml` on the netlist that the sign-off extracts with R and C (`signoff extract`, then `cace -s rcx`). Every figure and every verdict below agrees with `signoff run signoff/sram.toml --only spec` on the same tree. The area row takes its figure from the GDS, as the paths at the end say.

## Design

8T retention cell, a 6T core of 1.2 V devices with a two-transistor read port on RWL and RBL.

| Pin | Type | Direction | Description |
|---|---|---|---|
| BL | signal | inout | write bitline on the Q side |
| BLB | signal | inout | write bitline on the QB side |
| WL | signal | input | write word line |
| RWL | signal | input | read word line, the gate of the upper read device |
| RBL | signal | inout | read bitline, pulled low through the read stack when Q holds 0 |
| Q | signal | inout | storage node, a labelled port so that a bench can force it |
| QB | signal | inout | complementary storage node, a labelled port |
| VDD | power | inout | cell supply |
| VSS | ground | inout | ground |

## Conditions

The rows run at the corners below, each with its MOS corner, temperature and supply, unless the point that a row names sets another supply or temperature.

| Corner | MOS corner | Temperature | Supply |
|---|---|---|---|
| tt | mos_tt | 27 C | 1.2 V |
| tt_cold | mos_tt | -40 C | 1.2 V |
| tt_hot | mos_tt | 125 C | 1.2 V |
| ss_cold | mos_ss | -40 C | 1.2 V |
| ss_hot | mos_ss | 125 C | 1.2 V |
| ff_cold | mos_ff | -40 C | 1.2 V |
| ff_hot | mos_ff | 125 C | 1.2 V |
| sf_cold | mos_sf | -40 C | 1.2 V |
| sf_hot | mos_sf | 125 C | 1.2 V |
| fs_cold | mos_fs | -40 C | 1.2 V |
| fs_hot | mos_fs | 125 C | 1.2 V |

## Results

Each row gives its worst figure, the one nearest its limit over the points that the row names. A stretch row is printed and gates nothing.

| Row | Figure | Limit | Worst | Where | Status | Path |
|---|---|---|---|---|---|---|
| hold_snm | hold_8t.snm | at least 300 mV | 410.09 mV | ff_hot | met | CACE, ngspice on hold_8t.sch |
| write_margin | write_8t.margin | at least 250 mV | 349.64 mV | sf_cold | met | CACE, ngspice on write_8t.sch |
| retention_drv | retention_8t.drv | at most 450 mV | 182.81 mV | fs_hot | met | CACE, ngspice on retention_8t.sch |
| retention_snm | hold_8t.snm | at least 30 mV | 156.33 mV | fs_hot vdd=0.45 | met | CACE, ngspice on hold_8t.sch |
| standby_leakage | leakage_8t.standby | at most 200 pA | 42.458 pA | tt | met | CACE, ngspice on leakage_8t.sch |
| snm_methods_hold | hold_8t.method_delta | at most 5 mV | 0.046603 mV | ss_cold | met | CACE, ngspice on hold_8t.sch |
| area_8t (stretch) | sram8t.area_um2 | at most 8 um2 | 11.886 um2 | the bounding box of sram8t | missed | KLayout, GDS bounding box |
| rbl_discharge (stretch) | rbl_8t.discharge | at least 100 mV | 1199.9 mV | ff_hot | met | CACE, ngspice on rbl_8t.sch |
| leakage_85c (stretch) | leakage_8t.standby | at most 200 pA | 374.86 pA | tt temp=85 | missed | CACE, ngspice on leakage_8t.sch |
| read_snm_8t (stretch) | read_8t.snm | at least 300 mV | 409.87 mV | ff_hot | met | CACE, ngspice on read_8t.sch |
| supply_hold_8t | hold_8t.supply | at least 1199 mV, at most 1201 mV | 1200 mV | tt | met | CACE, ngspice on hold_8t.sch |
| supply_read_8t | read_8t.supply | at least 1199 mV, at most 1201 mV | 1200 mV | tt | met | CACE, ngspice on read_8t.sch |
| supply_write_8t | write_8t.supply | at least 1199 mV, at most 1201 mV | 1200 mV | tt | met | CACE, ngspice on write_8t.sch |
| supply_leakage_8t | leakage_8t.supply | at least 1199 mV, at most 1201 mV | 1200 mV | tt | met | CACE, ngspice on leakage_8t.sch |
| supply_retention_8t | retention_8t.supply | at least 1199 mV, at most 1201 mV | 1200 mV | tt | met | CACE, ngspice on retention_8t.sch |
| supply_retention_drv | retention_8t.drv_supply_offset | at least -1 mV, at most 1 mV | 0 mV | tt | met | CACE, ngspice on retention_8t.sch |
| supply_rbl_8t | rbl_8t.supply | at least 1199 mV, at most 1201 mV | 1200 mV | tt | met | CACE, ngspice on rbl_8t.sch |
| supply_retention | hold_8t.supply | at least 449 mV, at most 451 mV | 450 mV | tt vdd=0.45 | met | CACE, ngspice on hold_8t.sch |

The rows measure the following.

- hold_snm: 8T hold SNM at 1.2 V, side of the largest square in the smaller butterfly lobe, rotated-axis method.
- write_margin: VDD minus the word-line voltage at which the cell flips, worse of writing 0 and writing 1.
- retention_drv: data retention voltage, the lowest supply at which the 8T hold SNM is still at least 30 mV.
- retention_snm: 8T hold SNM with the cell supply at 0.45 V.
- standby_leakage: total current drawn from VDD and the precharged bitlines in hold, worse of the two stored states.
- snm_methods_hold: rotated-axis SNM against the square search on the raw transfer curves, absolute difference.
- area_8t: drawn area of the 8T cell.
- rbl_discharge: read-bitline drop 8 ns after the read word line rises, on a 64-row read bitline.
- leakage_85c: standby leakage at 85 C, reported against the 27 C limit.
- read_snm_8t: 8T SNM with the read word line asserted and the read bitline precharged.
- supply_hold_8t: supply at the VDD pin of the cell in hold_8t, within 1 mV of the corner's 1.2 V.
- supply_read_8t: supply at the VDD pin of the cell in read_8t, within 1 mV of the corner's 1.2 V.
- supply_write_8t: supply at the VDD pin of both cells in write_8t, within 1 mV of the corner's 1.2 V.
- supply_leakage_8t: supply at the VDD pins of both cells in leakage_8t, the lower of the two, within 1 mV of the corner's 1.2 V.
- supply_retention_8t: supply at the VDD pin of the cell in retention_8t before its search, within 1 mV of the corner's 1.2 V.
- supply_retention_drv: supply at the VDD pin of the cell in retention_8t at the step that drv reports, less that step's level, within 1 mV.
- supply_rbl_8t: supply at the VDD pin of the cells in rbl_8t, within 1 mV of the corner's 1.2 V.
- supply_retention: supply at the VDD pin of the cell in the retention_snm runs of hold_8t, within 1 mV of 0.45 V.

## Every point

Each figure at every point that its row names, beside the largest difference from the figure of the sign-off at the same point.

| Row | Where | Figure | Difference from the sign-off |
|---|---|---|---|
| hold_snm | tt | 474.05 mV | 0 mV |
| hold_snm | tt_cold | 497.07 mV | 0 mV |
| hold_snm | tt_hot | 436.12 mV | 0 mV |
| hold_snm | ss_cold | 522.42 mV | 0 mV |
| hold_snm | ss_hot | 464.66 mV | 0 mV |
| hold_snm | ff_cold | 472.54 mV | 0 mV |
| hold_snm | ff_hot | 410.09 mV | 0 mV |
| hold_snm | sf_cold | 507.68 mV | 0 mV |
| hold_snm | sf_hot | 452.1 mV | 0 mV |
| hold_snm | fs_cold | 480.1 mV | 0 mV |
| hold_snm | fs_hot | 417.15 mV | 0 mV |
| write_margin | tt | 427.65 mV | 0 mV |
| write_margin | tt_cold | 393.63 mV | 0 mV |
| write_margin | tt_hot | 469.66 mV | 0 mV |
| write_margin | ss_cold | 359.62 mV | 0 mV |
| write_margin | ss_hot | 430.65 mV | 0 mV |
| write_margin | ff_cold | 428.65 mV | 0 mV |
| write_margin | ff_hot | 503.68 mV | 0 mV |
| write_margin | sf_cold | 349.64 mV | 0 mV |
| write_margin | sf_hot | 420.66 mV | 0 mV |
| write_margin | fs_cold | 436.64 mV | 0 mV |
| write_margin | fs_hot | 516.66 mV | 0 mV |
| retention_drv | tt | 131.25 mV | 0 mV |
| retention_drv | tt_cold | 118.75 mV | 0 mV |
| retention_drv | tt_hot | 151.56 mV | 0 mV |
| retention_drv | ss_cold | 126.56 mV | 0 mV |
| retention_drv | ss_hot | 145.31 mV | 0 mV |
| retention_drv | ff_cold | 123.44 mV | 0 mV |
| retention_drv | ff_hot | 154.69 mV | 0 mV |
| retention_drv | sf_cold | 176.56 mV | 0 mV |
| retention_drv | sf_hot | 178.12 mV | 0 mV |
| retention_drv | fs_cold | 157.81 mV | 0 mV |
| retention_drv | fs_hot | 182.81 mV | 0 mV |
| retention_snm | tt vdd=0.45 | 183.58 mV | 0 mV |
| retention_snm | tt_cold vdd=0.45 | 190.8 mV | 0 mV |
| retention_snm | tt_hot vdd=0.45 | 171.6 mV | 0 mV |
| retention_snm | ss_cold vdd=0.45 | 193.95 mV | 0 mV |
| retention_snm | ss_hot vdd=0.45 | 176.37 mV | 0 mV |
| retention_snm | ff_cold vdd=0.45 | 189.53 mV | 0 mV |
| retention_snm | ff_hot vdd=0.45 | 167.04 mV | 0 mV |
| retention_snm | sf_cold vdd=0.45 | 172.73 mV | 0 mV |
| retention_snm | sf_hot vdd=0.45 | 165.13 mV | 0 mV |
| retention_snm | fs_cold vdd=0.45 | 170.71 mV | 0 mV |
| retention_snm | fs_hot vdd=0.45 | 156.33 mV | 0 mV |
| standby_leakage | tt | 42.458 pA | 0 pA |
| snm_methods_hold | tt | 0.012381 mV | 0 mV |
| snm_methods_hold | tt_cold | 0.025193 mV | 0 mV |
| snm_methods_hold | tt_hot | 0.0090017 mV | 0 mV |
| snm_methods_hold | ss_cold | 0.046603 mV | 0 mV |
| snm_methods_hold | ss_hot | 0.013841 mV | 0 mV |
| snm_methods_hold | ff_cold | 0.0042596 mV | 0 mV |
| snm_methods_hold | ff_hot | 0.0074932 mV | 0 mV |
| snm_methods_hold | sf_cold | 0.041358 mV | 0 mV |
| snm_methods_hold | sf_hot | 0.021485 mV | 0 mV |
| snm_methods_hold | fs_cold | 0.0010921 mV | 0 mV |
| snm_methods_hold | fs_hot | 0.0021386 mV | 0 mV |
| area_8t | the bounding box of sram8t | 11.886 um2 | 1.6156e-15 um2 |
| rbl_discharge | tt | 1200 mV | 0 mV |
| rbl_discharge | tt_cold | 1200 mV | 0 mV |
| rbl_discharge | tt_hot | 1200 mV | 0 mV |
| rbl_discharge | ss_cold | 1200 mV | 0 mV |
| rbl_discharge | ss_hot | 1200 mV | 0 mV |
| rbl_discharge | ff_cold | 1200 mV | 0 mV |
| rbl_discharge | ff_hot | 1199.9 mV | 0 mV |
| rbl_discharge | sf_cold | 1200 mV | 0 mV |
| rbl_discharge | sf_hot | 1200 mV | 0 mV |
| rbl_discharge | fs_cold | 1200 mV | 0 mV |
| rbl_discharge | fs_hot | 1199.9 mV | 0 mV |
| leakage_85c | tt temp=85 | 374.86 pA | 0 pA |
| read_snm_8t | tt | 473.96 mV | 0 mV |
| read_snm_8t | tt_cold | 497.01 mV | 0 mV |
| read_snm_8t | tt_hot | 435.98 mV | 0 mV |
| read_snm_8t | ss_cold | 522.39 mV | 0 mV |
| read_snm_8t | ss_hot | 464.58 mV | 0 mV |
| read_snm_8t | ff_cold | 472.4 mV | 0 mV |
| read_snm_8t | ff_hot | 409.87 mV | 0 mV |
| read_snm_8t | sf_cold | 507.63 mV | 0 mV |
| read_snm_8t | sf_hot | 451.99 mV | 0 mV |
| read_snm_8t | fs_cold | 480.01 mV | 0 mV |
| read_snm_8t | fs_hot | 416.99 mV | 0 mV |
| supply_hold_8t | tt | 1200 mV | 0 mV |
| supply_hold_8t | tt_cold | 1200 mV | 0 mV |
| supply_hold_8t | tt_hot | 1200 mV | 0 mV |
| supply_hold_8t | ss_cold | 1200 mV | 0 mV |
| supply_hold_8t | ss_hot | 1200 mV | 0 mV |
| supply_hold_8t | ff_cold | 1200 mV | 0 mV |
| supply_hold_8t | ff_hot | 1200 mV | 0 mV |
| supply_hold_8t | sf_cold | 1200 mV | 0 mV |
| supply_hold_8t | sf_hot | 1200 mV | 0 mV |
| supply_hold_8t | fs_cold | 1200 mV | 0 mV |
| supply_hold_8t | fs_hot | 1200 mV | 0 mV |
| supply_read_8t | tt | 1200 mV | 0 mV |
| supply_read_8t | tt_cold | 1200 mV | 0 mV |
| supply_read_8t | tt_hot | 1200 mV | 0 mV |
| supply_read_8t | ss_cold | 1200 mV | 0 mV |
| supply_read_8t | ss_hot | 1200 mV | 0 mV |
| supply_read_8t | ff_cold | 1200 mV | 0 mV |
| supply_read_8t | ff_hot | 1200 mV | 0 mV |
| supply_read_8t | sf_cold | 1200 mV | 0 mV |
| supply_read_8t | sf_hot | 1200 mV | 0 mV |
| supply_read_8t | fs_cold | 1200 mV | 0 mV |
| supply_read_8t | fs_hot | 1200 mV | 0 mV |
| supply_write_8t | tt | 1200 mV | 0 mV |
| supply_write_8t | tt_cold | 1200 mV | 0 mV |
| supply_write_8t | tt_hot | 1200 mV | 0 mV |
| supply_write_8t | ss_cold | 1200 mV | 0 mV |
| supply_write_8t | ss_hot | 1200 mV | 0 mV |
| supply_write_8t | ff_cold | 1200 mV | 0 mV |
| supply_write_8t | ff_hot | 1200 mV | 0 mV |
| supply_write_8t | sf_cold | 1200 mV | 0 mV |
| supply_write_8t | sf_hot | 1200 mV | 0 mV |
| supply_write_8t | fs_cold | 1200 mV | 0 mV |
| supply_write_8t | fs_hot | 1200 mV | 0 mV |
| supply_leakage_8t | tt | 1200 mV | 0 mV |
| supply_leakage_8t | tt_cold | 1200 mV | 0 mV |
| supply_leakage_8t | tt_hot | 1200 mV | 0 mV |
| supply_leakage_8t | ss_cold | 1200 mV | 0 mV |
| supply_leakage_8t | ss_hot | 1200 mV | 0 mV |
| supply_leakage_8t | ff_cold | 1200 mV | 0 mV |
| supply_leakage_8t | ff_hot | 1200 mV | 0 mV |
| supply_leakage_8t | sf_cold | 1200 mV | 0 mV |
| supply_leakage_8t | sf_hot | 1200 mV | 0 mV |
| supply_leakage_8t | fs_cold | 1200 mV | 0 mV |
| supply_leakage_8t | fs_hot | 1200 mV | 0 mV |
| supply_retention_8t | tt | 1200 mV | 0 mV |
| supply_retention_8t | tt_cold | 1200 mV | 0 mV |
| supply_retention_8t | tt_hot | 1200 mV | 0 mV |
| supply_retention_8t | ss_cold | 1200 mV | 0 mV |
| supply_retention_8t | ss_hot | 1200 mV | 0 mV |
| supply_retention_8t | ff_cold | 1200 mV | 0 mV |
| supply_retention_8t | ff_hot | 1200 mV | 0 mV |
| supply_retention_8t | sf_cold | 1200 mV | 0 mV |
| supply_retention_8t | sf_hot | 1200 mV | 0 mV |
| supply_retention_8t | fs_cold | 1200 mV | 0 mV |
| supply_retention_8t | fs_hot | 1200 mV | 0 mV |
| supply_retention_drv | tt | 0 mV | 0 mV |
| supply_retention_drv | tt_cold | 0 mV | 0 mV |
| supply_retention_drv | tt_hot | 0 mV | 0 mV |
| supply_retention_drv | ss_cold | 0 mV | 0 mV |
| supply_retention_drv | ss_hot | 0 mV | 0 mV |
| supply_retention_drv | ff_cold | 0 mV | 0 mV |
| supply_retention_drv | ff_hot | 0 mV | 0 mV |
| supply_retention_drv | sf_cold | 0 mV | 0 mV |
| supply_retention_drv | sf_hot | 0 mV | 0 mV |
| supply_retention_drv | fs_cold | 0 mV | 0 mV |
| supply_retention_drv | fs_hot | 0 mV | 0 mV |
| supply_rbl_8t | tt | 1200 mV | 0 mV |
| supply_rbl_8t | tt_cold | 1200 mV | 0 mV |
| supply_rbl_8t | tt_hot | 1200 mV | 0 mV |
| supply_rbl_8t | ss_cold | 1200 mV | 0 mV |
| supply_rbl_8t | ss_hot | 1200 mV | 0 mV |
| supply_rbl_8t | ff_cold | 1200 mV | 0 mV |
| supply_rbl_8t | ff_hot | 1200 mV | 0 mV |
| supply_rbl_8t | sf_cold | 1200 mV | 0 mV |
| supply_rbl_8t | sf_hot | 1200 mV | 0 mV |
| supply_rbl_8t | fs_cold | 1200 mV | 0 mV |
| supply_rbl_8t | fs_hot | 1200 mV | 0 mV |
| supply_retention | tt vdd=0.45 | 450 mV | 0 mV |
| supply_retention | tt_cold vdd=0.45 | 450 mV | 0 mV |
| supply_retention | tt_hot vdd=0.45 | 450 mV | 0 mV |
| supply_retention | ss_cold vdd=0.45 | 450 mV | 0 mV |
| supply_retention | ss_hot vdd=0.45 | 450 mV | 0 mV |
| supply_retention | ff_cold vdd=0.45 | 450 mV | 0 mV |
| supply_retention | ff_hot vdd=0.45 | 450 mV | 0 mV |
| supply_retention | sf_cold vdd=0.45 | 450 mV | 0 mV |
| supply_retention | sf_hot vdd=0.45 | 450 mV | 0 mV |
| supply_retention | fs_cold vdd=0.45 | 450 mV | 0 mV |
| supply_retention | fs_hot vdd=0.45 | 450 mV | 0 mV |

## Paths

Every bench ran under CACE, through ngspice on its template under `cace/templates/`, which includes the built deck of the bench and runs its control script. CACE's magic_area tool measured the drawn cell in Magic at 11.824 um2. The sign-off measures the bounding box of the GDS that Magic writes, where the pSD of the edge ties grows past the drawn box, so the area row takes its figure from that GDS, measured with KLayout, and its verdict from CACE. No bench needed the plain-ngspice fallback.
