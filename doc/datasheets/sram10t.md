# sram10t

`make datasheets` generated this datasheet on commit dec202f, and a new run of the command replaces it. CACE 2.13.0 ran every row of the specification for sram10t from `cace/sram10t.yaml` on the netlist that the sign-off extracts with R and C (`signoff extract`, then `cace -s rcx`). Every figure and every verdict below agrees with `signoff run signoff/sram.toml --only spec` on the same tree. The area row takes its figure from the GDS, as the paths at the end say.

## Design

Schmitt-trigger 10T retention cell, whose halves each stack two pull-downs with a feedback device from VDD to the node between them, written and read through one access device on each bitline.

| Pin | Type | Direction | Description |
|---|---|---|---|
| BL | signal | inout | bitline on the Q side |
| BLB | signal | inout | bitline on the QB side |
| WL | signal | input | word line |
| Q | signal | inout | storage node, a labelled port so that a bench can force it |
| QB | signal | inout | complementary storage node, a labelled port |
| VDD | power | inout | cell supply, which also feeds the feedback devices |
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
| hold_snm_10t | hold_10t.snm | at least 300 mV | 543.42 mV | sf_cold | met | CACE, ngspice on hold_10t.sch |
| read_snm_10t | read_10t.snm | at least 120 mV | 302.87 mV | ff_hot | met | CACE, ngspice on read_10t.sch |
| read_snm_mc_10t | read_10t.snm | at least 40 mV | 305.26 mV | tt, 3sigma of 40 samples | met | CACE, ngspice on read_10t.sch |
| write_margin_10t | write_10t.margin | at least 250 mV | 318.64 mV | sf_cold | met | CACE, ngspice on write_10t.sch |
| retention_drv_10t | retention_10t.drv | at most 450 mV | 187.5 mV | sf_hot | met | CACE, ngspice on retention_10t.sch |
| retention_snm_10t | hold_10t.snm | at least 30 mV | 164.74 mV | sf_hot vdd=0.45 | met | CACE, ngspice on hold_10t.sch |
| standby_leakage_10t | leakage_10t.standby | at most 200 pA | 41.092 pA | tt | met | CACE, ngspice on leakage_10t.sch |
| snm_methods_hold_10t | hold_10t.method_delta | at most 5 mV | 0.16232 mV | ff_hot | met | CACE, ngspice on hold_10t.sch |
| snm_methods_read_10t | read_10t.method_delta | at most 5 mV | 0.14128 mV | ss_cold | met | CACE, ngspice on read_10t.sch |
| hysteresis_10t | hold_10t.hysteresis | at least 50 mV | 111.73 mV | sf_hot | met | CACE, ngspice on hold_10t.sch |
| leakage_85c_10t (stretch) | leakage_10t.standby | at most 200 pA | 326.78 pA | tt temp=85 | missed | CACE, ngspice on leakage_10t.sch |
| area_10t (stretch) | sram10t.area_um2 | at most 8 um2 | 13.898 um2 | the bounding box of sram10t | missed | KLayout, GDS bounding box |
| supply_hold_10t | hold_10t.supply | at least 1199 mV, at most 1201 mV | 1200 mV | tt | met | CACE, ngspice on hold_10t.sch |
| supply_read_10t | read_10t.supply | at least 1199 mV, at most 1201 mV | 1200 mV | tt | met | CACE, ngspice on read_10t.sch |
| supply_write_10t | write_10t.supply | at least 1199 mV, at most 1201 mV | 1200 mV | tt | met | CACE, ngspice on write_10t.sch |
| supply_leakage_10t | leakage_10t.supply | at least 1199 mV, at most 1201 mV | 1200 mV | tt | met | CACE, ngspice on leakage_10t.sch |
| supply_retention_10t | retention_10t.supply | at least 1199 mV, at most 1201 mV | 1200 mV | tt | met | CACE, ngspice on retention_10t.sch |
| supply_retention_drv_10t | retention_10t.drv_supply_offset | at least -1 mV, at most 1 mV | 0 mV | tt | met | CACE, ngspice on retention_10t.sch |
| supply_retention_snm_10t | hold_10t.supply | at least 449 mV, at most 451 mV | 450 mV | tt vdd=0.45 | met | CACE, ngspice on hold_10t.sch |

The rows measure the following.

- hold_snm_10t: 10T hold SNM at 1.2 V, side of the largest square in the smaller butterfly lobe, rotated-axis method.
- read_snm_10t: 10T read SNM at 1.2 V with word line and both bitlines at VDD, worst corner.
- read_snm_mc_10t: 10T read SNM over 40 fixed-seed mismatch samples, mean minus 3 sigma.
- write_margin_10t: VDD minus the word-line voltage at which the 10T flips, worse of writing 0 and writing 1.
- retention_drv_10t: data retention voltage, the lowest supply at which the 10T hold SNM is still at least 30 mV.
- retention_snm_10t: 10T hold SNM with the cell supply at 0.45 V.
- standby_leakage_10t: total current drawn from VDD and the precharged bitlines in hold, worse of the two stored states.
- snm_methods_hold_10t: rotated-axis SNM against the square search on the raw transfer curves of the 10T in hold, absolute difference.
- snm_methods_read_10t: the same agreement on the 10T read butterfly.
- hysteresis_10t: gap between the up and the down trip point of the transfer curve, smaller of the two Schmitt-trigger halves.
- leakage_85c_10t: 10T standby leakage at 85 C, reported against the 27 C limit.
- area_10t: drawn area of the 10T cell.
- supply_hold_10t: supply at the VDD pin of the cell in hold_10t, within 1 mV of the corner's 1.2 V.
- supply_read_10t: supply at the VDD pin of the cell in read_10t, within 1 mV of the corner's 1.2 V.
- supply_write_10t: supply at the VDD pin of both cells in write_10t, within 1 mV of the corner's 1.2 V.
- supply_leakage_10t: supply at the VDD pins of both cells in leakage_10t, the lower of the two, within 1 mV of the corner's 1.2 V.
- supply_retention_10t: supply at the VDD pin of the cell in retention_10t before its search, within 1 mV of the corner's 1.2 V.
- supply_retention_drv_10t: supply at the VDD pin of the cell in retention_10t at the step that drv reports, less that step's level, within 1 mV.
- supply_retention_snm_10t: supply at the VDD pin of the cell in the retention_snm_10t runs of hold_10t, within 1 mV of 0.45 V.

## Every point

Each figure at every point that its row names, beside the largest difference from the figure of the sign-off at the same point.

| Row | Where | Figure | Difference from the sign-off |
|---|---|---|---|
| hold_snm_10t | tt | 583.51 mV | 0 mV |
| hold_snm_10t | tt_cold | 579.9 mV | 0 mV |
| hold_snm_10t | tt_hot | 578.04 mV | 0 mV |
| hold_snm_10t | ss_cold | 597.29 mV | 0 mV |
| hold_snm_10t | ss_hot | 593.87 mV | 0 mV |
| hold_snm_10t | ff_cold | 564.32 mV | 0 mV |
| hold_snm_10t | ff_hot | 557.69 mV | 0 mV |
| hold_snm_10t | sf_cold | 543.42 mV | 0 mV |
| hold_snm_10t | sf_hot | 546.69 mV | 0 mV |
| hold_snm_10t | fs_cold | 614.13 mV | 0 mV |
| hold_snm_10t | fs_hot | 601.26 mV | 0 mV |
| read_snm_10t | tt | 346.36 mV | 0 mV |
| read_snm_10t | tt_cold | 359.02 mV | 0 mV |
| read_snm_10t | tt_hot | 321.2 mV | 0 mV |
| read_snm_10t | ss_cold | 360.05 mV | 0 mV |
| read_snm_10t | ss_hot | 334.16 mV | 0 mV |
| read_snm_10t | ff_cold | 352.93 mV | 0 mV |
| read_snm_10t | ff_hot | 302.87 mV | 0 mV |
| read_snm_10t | sf_cold | 376.17 mV | 0 mV |
| read_snm_10t | sf_hot | 337.01 mV | 0 mV |
| read_snm_10t | fs_cold | 340.48 mV | 0 mV |
| read_snm_10t | fs_hot | 303.08 mV | 0 mV |
| read_snm_mc_10t | tt, 3sigma of 40 samples | 305.26 mV, 369.58 mV | 0 mV |
| write_margin_10t | tt | 393.65 mV | 0 mV |
| write_margin_10t | tt_cold | 360.64 mV | 0 mV |
| write_margin_10t | tt_hot | 437.66 mV | 0 mV |
| write_margin_10t | ss_cold | 343.62 mV | 0 mV |
| write_margin_10t | ss_hot | 411.65 mV | 0 mV |
| write_margin_10t | ff_cold | 393.65 mV | 0 mV |
| write_margin_10t | ff_hot | 464.67 mV | 0 mV |
| write_margin_10t | sf_cold | 318.64 mV | 0 mV |
| write_margin_10t | sf_hot | 384.66 mV | 0 mV |
| write_margin_10t | fs_cold | 413.65 mV | 0 mV |
| write_margin_10t | fs_hot | 490.66 mV | 0 mV |
| retention_drv_10t | tt | 118.75 mV | 0 mV |
| retention_drv_10t | tt_cold | 112.5 mV | 0 mV |
| retention_drv_10t | tt_hot | 139.06 mV | 0 mV |
| retention_drv_10t | ss_cold | 137.5 mV | 0 mV |
| retention_drv_10t | ss_hot | 135.94 mV | 0 mV |
| retention_drv_10t | ff_cold | 112.5 mV | 0 mV |
| retention_drv_10t | ff_hot | 153.12 mV | 0 mV |
| retention_drv_10t | sf_cold | 157.81 mV | 0 mV |
| retention_drv_10t | sf_hot | 187.5 mV | 0 mV |
| retention_drv_10t | fs_cold | 153.12 mV | 0 mV |
| retention_drv_10t | fs_hot | 154.69 mV | 0 mV |
| retention_snm_10t | tt vdd=0.45 | 213.75 mV | 0 mV |
| retention_snm_10t | tt_cold vdd=0.45 | 221.25 mV | 0 mV |
| retention_snm_10t | tt_hot vdd=0.45 | 201.96 mV | 0 mV |
| retention_snm_10t | ss_cold vdd=0.45 | 226.6 mV | 0 mV |
| retention_snm_10t | ss_hot vdd=0.45 | 209.19 mV | 0 mV |
| retention_snm_10t | ff_cold vdd=0.45 | 203.6 mV | 0 mV |
| retention_snm_10t | ff_hot vdd=0.45 | 186.82 mV | 0 mV |
| retention_snm_10t | sf_cold vdd=0.45 | 177.38 mV | 0 mV |
| retention_snm_10t | sf_hot vdd=0.45 | 164.74 mV | 0 mV |
| retention_snm_10t | fs_cold vdd=0.45 | 230.63 mV | 0 mV |
| retention_snm_10t | fs_hot vdd=0.45 | 216.25 mV | 0 mV |
| standby_leakage_10t | tt | 41.092 pA | 0 pA |
| snm_methods_hold_10t | tt | 0.13771 mV | 0 mV |
| snm_methods_hold_10t | tt_cold | 0.096882 mV | 0 mV |
| snm_methods_hold_10t | tt_hot | 0.15603 mV | 0 mV |
| snm_methods_hold_10t | ss_cold | 0.094646 mV | 0 mV |
| snm_methods_hold_10t | ss_hot | 0.046478 mV | 0 mV |
| snm_methods_hold_10t | ff_cold | 0.11982 mV | 0 mV |
| snm_methods_hold_10t | ff_hot | 0.16232 mV | 0 mV |
| snm_methods_hold_10t | sf_cold | 0.066287 mV | 0 mV |
| snm_methods_hold_10t | sf_hot | 0.11551 mV | 0 mV |
| snm_methods_hold_10t | fs_cold | 0.046872 mV | 0 mV |
| snm_methods_hold_10t | fs_hot | 0.027438 mV | 0 mV |
| snm_methods_read_10t | tt | 0.0664 mV | 0 mV |
| snm_methods_read_10t | tt_cold | 0.060802 mV | 0 mV |
| snm_methods_read_10t | tt_hot | 0.033954 mV | 0 mV |
| snm_methods_read_10t | ss_cold | 0.14128 mV | 0 mV |
| snm_methods_read_10t | ss_hot | 0.035796 mV | 0 mV |
| snm_methods_read_10t | ff_cold | 0.058761 mV | 0 mV |
| snm_methods_read_10t | ff_hot | 0.023919 mV | 0 mV |
| snm_methods_read_10t | sf_cold | 0.081804 mV | 0 mV |
| snm_methods_read_10t | sf_hot | 0.062677 mV | 0 mV |
| snm_methods_read_10t | fs_cold | 0.092758 mV | 0 mV |
| snm_methods_read_10t | fs_hot | 0.076112 mV | 0 mV |
| hysteresis_10t | tt | 143.74 mV | 0 mV |
| hysteresis_10t | tt_cold | 149.71 mV | 0 mV |
| hysteresis_10t | tt_hot | 128.75 mV | 0 mV |
| hysteresis_10t | ss_cold | 158.63 mV | 0 mV |
| hysteresis_10t | ss_hot | 140.71 mV | 0 mV |
| hysteresis_10t | ff_cold | 140.74 mV | 0 mV |
| hysteresis_10t | ff_hot | 113.79 mV | 0 mV |
| hysteresis_10t | sf_cold | 137.65 mV | 0 mV |
| hysteresis_10t | sf_hot | 111.73 mV | 0 mV |
| hysteresis_10t | fs_cold | 161.76 mV | 0 mV |
| hysteresis_10t | fs_hot | 143.8 mV | 0 mV |
| leakage_85c_10t | tt temp=85 | 326.78 pA | 0 pA |
| area_10t | the bounding box of sram10t | 13.898 um2 | 1.6156e-15 um2 |
| supply_hold_10t | tt | 1200 mV | 0 mV |
| supply_hold_10t | tt_cold | 1200 mV | 0 mV |
| supply_hold_10t | tt_hot | 1200 mV | 0 mV |
| supply_hold_10t | ss_cold | 1200 mV | 0 mV |
| supply_hold_10t | ss_hot | 1200 mV | 0 mV |
| supply_hold_10t | ff_cold | 1200 mV | 0 mV |
| supply_hold_10t | ff_hot | 1200 mV | 0 mV |
| supply_hold_10t | sf_cold | 1200 mV | 0 mV |
| supply_hold_10t | sf_hot | 1200 mV | 0 mV |
| supply_hold_10t | fs_cold | 1200 mV | 0 mV |
| supply_hold_10t | fs_hot | 1200 mV | 0 mV |
| supply_read_10t | tt | 1200 mV | 0 mV |
| supply_read_10t | tt_cold | 1200 mV | 0 mV |
| supply_read_10t | tt_hot | 1200 mV | 0 mV |
| supply_read_10t | ss_cold | 1200 mV | 0 mV |
| supply_read_10t | ss_hot | 1200 mV | 0 mV |
| supply_read_10t | ff_cold | 1200 mV | 0 mV |
| supply_read_10t | ff_hot | 1200 mV | 0 mV |
| supply_read_10t | sf_cold | 1200 mV | 0 mV |
| supply_read_10t | sf_hot | 1200 mV | 0 mV |
| supply_read_10t | fs_cold | 1200 mV | 0 mV |
| supply_read_10t | fs_hot | 1200 mV | 0 mV |
| supply_write_10t | tt | 1200 mV | 0 mV |
| supply_write_10t | tt_cold | 1200 mV | 0 mV |
| supply_write_10t | tt_hot | 1200 mV | 0 mV |
| supply_write_10t | ss_cold | 1200 mV | 0 mV |
| supply_write_10t | ss_hot | 1200 mV | 0 mV |
| supply_write_10t | ff_cold | 1200 mV | 0 mV |
| supply_write_10t | ff_hot | 1200 mV | 0 mV |
| supply_write_10t | sf_cold | 1200 mV | 0 mV |
| supply_write_10t | sf_hot | 1200 mV | 0 mV |
| supply_write_10t | fs_cold | 1200 mV | 0 mV |
| supply_write_10t | fs_hot | 1200 mV | 0 mV |
| supply_leakage_10t | tt | 1200 mV | 0 mV |
| supply_leakage_10t | tt_cold | 1200 mV | 0 mV |
| supply_leakage_10t | tt_hot | 1200 mV | 0 mV |
| supply_leakage_10t | ss_cold | 1200 mV | 0 mV |
| supply_leakage_10t | ss_hot | 1200 mV | 0 mV |
| supply_leakage_10t | ff_cold | 1200 mV | 0 mV |
| supply_leakage_10t | ff_hot | 1200 mV | 0 mV |
| supply_leakage_10t | sf_cold | 1200 mV | 0 mV |
| supply_leakage_10t | sf_hot | 1200 mV | 0 mV |
| supply_leakage_10t | fs_cold | 1200 mV | 0 mV |
| supply_leakage_10t | fs_hot | 1200 mV | 0 mV |
| supply_retention_10t | tt | 1200 mV | 0 mV |
| supply_retention_10t | tt_cold | 1200 mV | 0 mV |
| supply_retention_10t | tt_hot | 1200 mV | 0 mV |
| supply_retention_10t | ss_cold | 1200 mV | 0 mV |
| supply_retention_10t | ss_hot | 1200 mV | 0 mV |
| supply_retention_10t | ff_cold | 1200 mV | 0 mV |
| supply_retention_10t | ff_hot | 1200 mV | 0 mV |
| supply_retention_10t | sf_cold | 1200 mV | 0 mV |
| supply_retention_10t | sf_hot | 1200 mV | 0 mV |
| supply_retention_10t | fs_cold | 1200 mV | 0 mV |
| supply_retention_10t | fs_hot | 1200 mV | 0 mV |
| supply_retention_drv_10t | tt | 0 mV | 0 mV |
| supply_retention_drv_10t | tt_cold | 0 mV | 0 mV |
| supply_retention_drv_10t | tt_hot | 0 mV | 0 mV |
| supply_retention_drv_10t | ss_cold | 0 mV | 0 mV |
| supply_retention_drv_10t | ss_hot | 0 mV | 0 mV |
| supply_retention_drv_10t | ff_cold | 0 mV | 0 mV |
| supply_retention_drv_10t | ff_hot | 0 mV | 0 mV |
| supply_retention_drv_10t | sf_cold | 0 mV | 0 mV |
| supply_retention_drv_10t | sf_hot | 0 mV | 0 mV |
| supply_retention_drv_10t | fs_cold | 0 mV | 0 mV |
| supply_retention_drv_10t | fs_hot | 0 mV | 0 mV |
| supply_retention_snm_10t | tt vdd=0.45 | 450 mV | 0 mV |
| supply_retention_snm_10t | tt_cold vdd=0.45 | 450 mV | 0 mV |
| supply_retention_snm_10t | tt_hot vdd=0.45 | 450 mV | 0 mV |
| supply_retention_snm_10t | ss_cold vdd=0.45 | 450 mV | 0 mV |
| supply_retention_snm_10t | ss_hot vdd=0.45 | 450 mV | 0 mV |
| supply_retention_snm_10t | ff_cold vdd=0.45 | 450 mV | 0 mV |
| supply_retention_snm_10t | ff_hot vdd=0.45 | 450 mV | 0 mV |
| supply_retention_snm_10t | sf_cold vdd=0.45 | 450 mV | 0 mV |
| supply_retention_snm_10t | sf_hot vdd=0.45 | 450 mV | 0 mV |
| supply_retention_snm_10t | fs_cold vdd=0.45 | 450 mV | 0 mV |
| supply_retention_snm_10t | fs_hot vdd=0.45 | 450 mV | 0 mV |

## Paths

Every bench ran under CACE, through ngspice on its template under `cace/templates/`, which includes the built deck of the bench and runs its control script. CACE's magic_area tool measured the drawn cell in Magic at 13.826 um2. The sign-off measures the bounding box of the GDS that Magic writes, where the pSD of the edge ties grows past the drawn box, so the area row takes its figure from that GDS, measured with KLayout, and its verdict from CACE. No bench needed the plain-ngspice fallback.
