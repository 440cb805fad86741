# sram6t

`make datasheets` generated this datasheet on commit dec202f, and a new run of the command replaces it. CACE 2.13.0 ran every row of the specification for sram6t from `cace/sram6t.yaml` on the netlist that the sign-off extracts with R and C (`signoff extract`, then `cace -s rcx`). Every figure and every verdict below agrees with `signoff run signoff/sram.toml --only spec` on the same tree.

## Design

6T cell with the core of sram8t, which carries the read-stability rows.

| Pin | Type | Direction | Description |
|---|---|---|---|
| BL | signal | inout | bitline on the Q side |
| BLB | signal | inout | bitline on the QB side |
| WL | signal | input | word line |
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
| read_snm_6t | read_6t.snm | at least 120 mV | 157.89 mV | ff_hot | met | CACE, ngspice on read_6t.sch |
| read_snm_6t_mc | read_6t.snm | at least 40 mV | 186.45 mV | tt, 3sigma of 40 samples | met | CACE, ngspice on read_6t.sch |
| snm_methods_read | read_6t.method_delta | at most 5 mV | 0.052869 mV | fs_cold | met | CACE, ngspice on read_6t.sch |
| supply_read_6t | read_6t.supply | at least 1199 mV, at most 1201 mV | 1200 mV | tt | met | CACE, ngspice on read_6t.sch |

The rows measure the following.

- read_snm_6t: 6T read SNM at 1.2 V with word line and both bitlines at VDD, worst corner.
- read_snm_6t_mc: 6T read SNM over 40 fixed-seed mismatch samples, mean minus 3 sigma.
- snm_methods_read: the same agreement on the 6T read butterfly.
- supply_read_6t: supply at the VDD pin of the cell in read_6t, within 1 mV of the corner's 1.2 V.

## Every point

Each figure at every point that its row names, beside the largest difference from the figure of the sign-off at the same point.

| Row | Where | Figure | Difference from the sign-off |
|---|---|---|---|
| read_snm_6t | tt | 224.63 mV | 0 mV |
| read_snm_6t | tt_cold | 245.45 mV | 0 mV |
| read_snm_6t | tt_hot | 187.92 mV | 0 mV |
| read_snm_6t | ss_cold | 269.05 mV | 0 mV |
| read_snm_6t | ss_hot | 219.28 mV | 0 mV |
| read_snm_6t | ff_cold | 221.17 mV | 0 mV |
| read_snm_6t | ff_hot | 157.89 mV | 0 mV |
| read_snm_6t | sf_cold | 266.8 mV | 0 mV |
| read_snm_6t | sf_hot | 214.96 mV | 0 mV |
| read_snm_6t | fs_cold | 223.77 mV | 0 mV |
| read_snm_6t | fs_hot | 161.2 mV | 0 mV |
| read_snm_6t_mc | tt, 3sigma of 40 samples | 186.45 mV, 238.85 mV | 0 mV |
| snm_methods_read | tt | 0.033659 mV | 0 mV |
| snm_methods_read | tt_cold | 0.0098857 mV | 0 mV |
| snm_methods_read | tt_hot | 0.024162 mV | 0 mV |
| snm_methods_read | ss_cold | 0.02152 mV | 0 mV |
| snm_methods_read | ss_hot | 0.029838 mV | 0 mV |
| snm_methods_read | ff_cold | 0.030821 mV | 0 mV |
| snm_methods_read | ff_hot | 0.010757 mV | 0 mV |
| snm_methods_read | sf_cold | 0.0030842 mV | 0 mV |
| snm_methods_read | sf_hot | 0.019257 mV | 0 mV |
| snm_methods_read | fs_cold | 0.052869 mV | 0 mV |
| snm_methods_read | fs_hot | 0.022414 mV | 0 mV |
| supply_read_6t | tt | 1200 mV | 0 mV |
| supply_read_6t | tt_cold | 1200 mV | 0 mV |
| supply_read_6t | tt_hot | 1200 mV | 0 mV |
| supply_read_6t | ss_cold | 1200 mV | 0 mV |
| supply_read_6t | ss_hot | 1200 mV | 0 mV |
| supply_read_6t | ff_cold | 1200 mV | 0 mV |
| supply_read_6t | ff_hot | 1200 mV | 0 mV |
| supply_read_6t | sf_cold | 1200 mV | 0 mV |
| supply_read_6t | sf_hot | 1200 mV | 0 mV |
| supply_read_6t | fs_cold | 1200 mV | 0 mV |
| supply_read_6t | fs_hot | 1200 mV | 0 mV |

## Paths

Every bench ran under CACE, through ngspice on its template under `cace/templates/`, which includes the built deck of the bench and runs its control script. No bench needed the plain-ngspice fallback.
