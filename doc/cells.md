# Bitcell floor plan

The 6T and 8T cells share one thin core, drawn by `core6t` in `magic/cells/core.tcl` from the primitives xpair, access and tapstrap. The 8T adds the readstack primitive on the left of the core. The Schmitt-trigger 10T has a floor plan of its own, described after the 8T's. Every size comes from `magic/cells/sizes.tcl`, and `make views` fails when the schematic netlist carries other sizes.

## Ports

| Port | sram6t | sram8t | Metal | Direction of the shape |
|---|---|---|---|---|
| BL, BLB | yes | yes | Metal2 | vertical, over the left and right NMOS strips |
| WL | yes | yes | Metal3 | horizontal track, strapped to both access gates |
| RWL | | yes | Metal3 | horizontal track above WL |
| RBL | | yes | Metal2 | vertical, over the read strip |
| Q, QB | yes | yes | Metal1 | storage contacts of the left and right strips |
| VDD | yes | yes | Metal2 | vertical, over the middle of the NWell column |
| VSS | yes | yes | Metal3 | rail on the bottom edge |

## Devices

| Device | Instance | W (um) | L (um) |
|---|---|---|---|
| pull-down | MPDL, MPDR | 0.45 | 0.13 |
| access | MAXL, MAXR | 0.30 | 0.13 |
| pull-up | MPUL, MPUR | 0.20 | 0.18 |
| read stack, gate RWL | MRDU | 0.30 | 0.13 |
| read stack, gate QB | MRDL | 0.30 | 0.13 |

## Pull-up sizing

We draw the pull-up 0.20 um wide and 0.18 um long, from the retention sizing of the 8T in the study note (section "Retention sizing of the 8T"). A retention memory is judged by the lowest supply at which a 4096-cell array keeps its data at 99% yield, and by the power each bit draws there. Of six pull-ups, 0.15 to 0.30 um wide at 0.13 um and 0.15 and 0.20 um wide at 0.18 um, this one needs the lowest supply over 40 samples, 256 mV against 319 mV for the 0.15 um pull-up at 0.13 um. It meets every binding row at every corner, its write margin rises, and its retention power per bit is 9.5% lower at 27 C and 14.3% lower at 85 C. The longer gate costs 0.05 um of cell height, 4.6% of the pitch, and the stretch row area_8t was missed before and still is.

The cells before and after, each row's worst figure with its corner. The figures before come from the variant sizing_pu015_l013 of `make retention-sizing` at commit 5b275ee, which redraws the 0.15 um pull-up and gives the sign-off's figures of that cell at every row, and those after from the whole sign-off run of commit 4f1b80d. The 99% supply comes from `make mc N=1000` on each cell, at commit 079787c before and at commit 4f1b80d after, each at the corner of the greatest DRV of its sign-off run. hold_8t at 253 mV over the same 1000 samples at fs_hot keeps every sample above 30 mV, the least at 37.6 mV. The standby current at that supply comes from `signoff sim ... leakage_8t --corner tt --at vdd=S --at temp=27,85` on the extracted cell of each, the variant's before and the sign-off's after.

| Figure | 0.15 um at 0.13 um | 0.20 um at 0.18 um |
|---|---|---|
| hold SNM | 416.4 mV, ff_hot | 410.1 mV, ff_hot |
| 6T read SNM | 173.0 mV, fs_hot | 157.9 mV, ff_hot |
| 6T read SNM, mean minus 3 sigma of 40 samples | 204.5 mV, tt | 186.4 mV, tt |
| write margin | 302.6 mV, sf_cold | 349.6 mV, sf_cold |
| DRV | 214.1 mV, fs_cold | 182.8 mV, fs_hot |
| hold SNM at 0.45 V | 146.5 mV, fs_hot | 156.3 mV, fs_hot |
| standby at 1.2 V, tt, 27 and 85 C | 39.0 and 355.8 pA | 42.5 and 374.9 pA |
| 99% supply of a 4096-cell array, 1000 samples | 307 mV, fs_cold | 253 mV, fs_hot |
| standby at that supply, tt, 27 and 85 C | 9.97 and 158.5 pA | 11.39 and 171.3 pA |
| retention power per bit, 27 and 85 C | 3.06 and 48.7 pW | 2.88 and 43.3 pW |
| pitch | 5.44 by 1.09 um, 5.93 um2 | 5.44 by 1.14 um, 6.20 um2 |
| box of the lone 8T | 11.60 um2 | 11.89 um2 |

## Core

The cell is wide and short, and point-symmetric about its centre. The diffusion strips run up the cell and the gates run across it on two tracks. From left to right we have:

- the left NMOS strip, with VSS on the bottom edge, the pull-down MPDL on the lower track, Q at mid-height, the access device MAXL on the upper track and BL on the top edge,
- the NWell column with both pull-ups, shared by every row of an array,
- the right NMOS strip, the half turn of the left one, with BLB on the bottom edge and VSS on the top edge.

The lower track carries the gate of the left inverter (QB) and the right access gate, and the upper track carries the gate of the right inverter (Q) and the left access gate. xpair draws the left inverter with its gate, its Q bar on Metal1 and the contact of the opposite gate, and then draws the same half turned about the cell centre. The two gate contacts sit side by side in the middle of the NWell column, each at Cnt.e from the pull-up drain beside it and Gat.b from each other. Each pull-up is 0.20 um wide, narrower than a contacted diffusion, so it is a dogbone, and its contact regions keep Gat.d from the gates. The pull-up is 0.18 um long, so the track is widened over the PMOS strip towards the drain, with a full end cap past the strip on each side. The pull-down keeps its full width Act.c past its gate before the strip narrows to the access width.

Every contact on a row edge is drawn whole in both mirrored rows, so an array pays half of it.

## Track plan

Point symmetry puts a bitline, a VSS and a VDD contact on each row edge, so no supply can run as a Metal1 rail along an edge. The thin cell therefore has its own track plan.

| Net | Layer | Shape |
|---|---|---|
| BL, BLB, RBL | Metal2 | vertical lines |
| VDD | Metal2 | vertical line over the middle of the NWell column, with a Metal1 strip on each edge to the pull-up contacts |
| VSS | Metal3 | rail on the bottom edge, shared with the mirrored row |
| WL, RWL | Metal3 | horizontal tracks above the rail, strapped to the poly through Via1 and Via2 |
| VSS straps | Metal4 | vertical, over the array |

VSS of the left strip reaches the rail with a Via1 and Via2 stack beside BL. VSS of the right strip is on the top edge, so it comes down a Metal2 line beside BLB to the rail of the bottom edge. The substrate tie joins the left VSS on a Metal1 strip along the bottom edge. A lone cell therefore has one VDD net and one VSS net.

We put VSS on Metal3 and not on Metal4 inside the cell. A Via3 stack from a VSS contact needs a Metal3 landing, and Metal3 is taken across the cell by WL and RWL, so the landing costs a Metal3 row either way. The row costs least when it sits on the edge that the mirrored rows share, and then it may as well be the rail itself. The straps stay on Metal4 and no Metal5 is needed.

| VSS choice | Metal3 sum (um) | Cell height (um) |
|---|---|---|
| rail on the shared bottom edge (built) | 0.10 + 2 x (0.21 + 0.20) + 0.105 = 1.025 | 1.14, set by the pSD sum |
| third Metal3 track inside the cell | 3 x (M3.a + M3.b) = 1.23 | 1.23 |
| Metal4 inside the cell, Metal3 landings on both edges | 2 x 0.5 x 0.41 + 2 x 0.41 = 1.23 | 1.23 |
| Metal4 inside the cell, both landings on the bottom edge | 1.025 | 1.14, plus Via3, Via4 and Metal5 straps |

## Word-line contacts

Each access gate is a short poly stub with its own contact, strapped to WL on Metal3.

- In sram6t the two contacts sit on the left and right cell edges, shared with the mirrored neighbour.
- In sram8t the left contact sits in the gap between the read strip and the left strip, where the upper track is split between WL and RWL. The RWL contact sits on the read-side edge and the right WL contact on the right edge, both shared with the neighbour.
- A contact cannot sit in the gap between an NMOS strip and the NWell column, because the Q and QB bars cross that gap on Metal1 at mid-height.

## Ties

- The substrate tie of sram8t sits on the bottom corner of the read-side edge, shared by the four cells that meet there. The read strip keeps the tie term of 0.48 um from that edge, which is half a tie, its pSD and pSD.j to the read gates.
- sram6t has its tie site on the bottom corner of its left edge, with the same tie term between the edge and the left strip.
- The NWell tie sits on the top edge over the drain head of the left pull-up, shared with the mirrored row. Its N+ keeps pSD.d1 from the drain's pSD below and Gat.d from the upper track.
- Every N+ point of a lone cell lies within 5.2 um of its substrate tie, so the array needs no tie rows.

## Pitch

The pitch is the abutment box that the builders set. The tests in `tests/cells.test` compare the built pitch with the sums below.

| Cell | Width (um) | Height (um) | Pitch area (um2) |
|---|---|---|---|
| sram6t | 4.41 | 1.14 | 5.03 |
| sram8t | 5.44 | 1.14 | 6.20 |

The height is the sum of these rows, measured from the bottom edge.

| Part | um | Rules |
|---|---|---|
| edge contact centre to the lower gate, through the pull-up dogbone | 0.22 | Cnt.a, Cnt.c, Gat.d |
| lower gate, widened to the pull-up's length | 0.18 | the pull-up's length |
| gate to the pull-up drain region | 0.07 | Gat.d |
| pull-up drain region | 0.30 | Cnt.a, Cnt.c |
| pSD enclosure of the drain region | 0.18 | pSD.c |
| half of Magic's pSD closing and one grid step | 0.19 | Magic's GDS writer |

Magic's GDS writer grows pSD by 0.185 um, merges and shrinks it back, so the pSD of two mirrored drain heads must lie more than 0.37 um apart, or the closed gap covers the NWell tie between them. The other sums come out lower. Every 0.05 um of pull-up length beyond the track's 0.13 um adds 0.05 um to the height, and at the track's length the height would be 1.09 um. The storage contact between the tracks needs 1.08 um (Cnt.f), the Metal1 of the upper gate contact below the edge strip 1.045 um (M1.b) and the Metal3 of the 8T 1.025 um (M3.b).

The width of the core is 3.66 um from the outer edge of one NMOS strip to that of the other.

| Part | um | Rules |
|---|---|---|
| pull-down strip | 0.45 | device width |
| NMOS to PMOS | 0.62 | NW.d, NW.c |
| half a pull-up contact region | 0.15 | Cnt.a, Cnt.c |
| pull-up region to the gate contact centre | 0.22 | Cnt.e, Cnt.a |
| gate contact centre to the other one | 0.48 | Cnt.d, Gat.b |
| the half turn of the first four rows | 1.44 | |

sram6t adds the tie term on the left (0.48) and the edge term on the right (0.27). The edge term keeps Gat.b between the end caps of the Q gate and its mirror in the neighbouring cell (0.18 + 0.09), which is more than the word-line contact on the edge needs (0.22). sram8t adds, from its read-side edge, the tie term (0.48), the read strip (0.30) and the word-line split (0.73), which is the read gate's end cap, Gat.b, the word-line contact pad and Cnt.e to the left strip.

A pull-up as wide as its contact region or wider is no dogbone, and xpair then widens the cell in two places. The strip's outer edge keeps NW.c and NW.d from the pull-down, and the gate contact beside it keeps Gat.d from the strip. The pSD of the two pull-ups reaches pSD.i past each gate, and the two must lie further apart than the 0.37 um that Magic's GDS writer closes, or the closed gap leaves a pSD neck under pSD.a. The tracks keep the dogbone's clearance at every width, so the height does not change. At the drawn 0.20 um none of these terms binds. The pull-up sweep of the study, from 0.415 to 1.04 um at the drawn 0.18 um length, passes DRC and LVS at every point (`study/sweep.py cell_ratio pullup_ratio --jobs 2` on commit dbc110f). xpair draws the pull-up strip from its left edge rounded to the grid, so a width of an odd number of 5 nm steps keeps its width. Drawn centred, a 0.155 um pull-up came out 0.15 um wide in the 6T and a 0.305 um one 0.31 um wide in the 8T, and LVS failed on both. The pytest case `test_odd_pullup_width_passes_lvs` now draws both cells at 0.155 um through DRC and LVS.

## Area attempts

The sign-off measures `CELL.area_um2` on the bounding box of the lone cell. That box holds the shared edge shapes whole and the NWell that encloses the shared VDD contacts by NW.c on both edges, which adds 0.92 um to the height. The figures below come from `signoff run signoff/sram.toml --only drc,lvs,pex` on the layouts of commit e33cd67, except the tall row, which comes from commit 3ba3065, and the sums of the choices not built.

| Attempt | Pitch (um) | Pitch area (um2) | Box (um) | Box area (um2) | Height set by | Width set by |
|---|---|---|---|---|---|---|
| sram8t, tall plan | 3.315 by 2.635 | 8.74 | 3.775 by 3.24 | 12.23 | cross-coupling gap, Gat.b | read stack beside the core, Gat.b and Gat.d |
| sram8t, thin, VSS on the shared Metal3 rail (built) | 5.44 by 1.09 | 5.93 | 5.77 by 2.01 | 11.60 | pSD.c and Magic's pSD closing | NW.c and NW.d, Cnt.e and Gat.b in the well column, word-line split, pSD.j, Gat.b at the end caps |
| sram8t, thin, VSS on a third Metal3 track (sum) | 5.44 by 1.23 | 6.69 | 5.77 by 2.15 | 12.41 | M3.a and M3.b | as built |
| sram8t, thin, VSS on Metal4 inside the cell (sum) | 5.44 by 1.09 | 5.93 | 5.77 by 2.01 | 11.60 | pSD.c, or M3.b at 1.23 um when the landings sit on both edges | as built |
| sram6t, thin (built) | 4.41 by 1.09 | 4.81 | 4.74 by 2.01 | 9.53 | pSD.c and Magic's pSD closing | as the 8T core, with the tie term and the edge term |

The whole sign-off run of commit 4f1b80d, with the 0.18 um pull-up, gives the built cells 0.05 um more height, a pitch of 5.44 by 1.14 um (6.20 um2) and a box of 11.89 um2 for sram8t, and 4.41 by 1.14 um (5.03 um2) and 9.76 um2 for sram6t.

The stretch row area_8t is still missed. The box of the thin 8T with the 0.15 um pull-up was 11.60 um2 against 8 um2, because the NWell's NW.c on both edges (0.92 um) is larger than the cell height itself, and the box carries the tie's pSD and the shared word-line pad on its two sides (0.33 um). The memory marker layer relaxes NW.c, Cnt.c and the end caps, and we do not use it. The pitch is 68% of the tall one, and the array gains that.

# Schmitt-trigger 10T floor plan

sram10t is drawn by `build_sram10t` in `magic/cells/sram10t.tcl` from the primitives stpair, access and tapstrap. stpair draws both Schmitt-trigger halves, and the cell adds the two access devices, the supplies, the ties and the ports. Its sizes are the `st_` entries of `magic/cells/sizes.tcl`, with the access width and the length shared with the other cells.

## Devices

| Device | Schematic | Role | W (um) | L (um) |
|---|---|---|---|---|
| PL, PR | MPUL, MPUR | pull-up | 0.15 | 0.13 |
| NL1, NR1 | MPDL1, MPDR1 | pull-down at the storage node | 0.45 | 0.13 |
| NL2, NR2 | MPDL2, MPDR2 | pull-down at VSS | 0.45 | 0.13 |
| NFL, NFR | MFBL, MFBR | feedback from VDD to the node between the pull-downs | 0.15 | 0.13 |
| access | MAXL, MAXR | joins Q to BL and QB to BLB, gate WL | 0.30 | 0.13 |

The schematic `xschem/sram10t.sch` names the nodes between the pull-downs XL and XR. `checks/schematic_sizes.tcl` gives each cell its own map from device prefix to size, because the 10T's pull-up and pull-downs take the `st_` widths, and its pull-up takes the shared length and not the 8T's pull-up length.

## Halves

The cell keeps the point symmetry of the 6T core. The left storage strip carries, from the bottom edge up:

- the VSS contact on the bottom edge,
- NL2 on the lower track,
- the node between NL2 and NL1, which needs no contact,
- NL1 on the upper track,
- the Q contact,
- the access device on a third track, and BL on the top edge.

The two pull-down gates are joined by a short vertical poly just inside the strip, and the lower track goes on across the well as the gate of PL and up to its gate contact, as in the 6T core. The right half is the half turn of the left one.

NFL sits outside the strip. The diffusion leaves the strip between the two tracks as a bridge as wide as NFL, Gat.d from each track, crosses the vertical gate of NFL and ends on a VDD contact on the cell edge, which the neighbouring column shares. The gate contact of NFL is centred on its gate at the height of Q and joins Q on Metal1. The pad of that contact keeps Gat.b from the end caps of the tracks, which sets how far NFL lies from the strip.

The Q bar runs down the strip on Metal1 and crosses the gap to the well at the height of the pull-up drain. The gap above it is therefore free, and the access device is drawn mirrored so that its word-line contact sits there, on the inner side of the strip. On the outer side that contact would fall on the gate contact of NFL.

## Track plan

| Net | Layer | Shape |
|---|---|---|
| BL, BLB | Metal2 | vertical lines over the strips, M2.b from the word-line landings |
| VSS | Metal3 | rail on the bottom edge, shared with the mirrored row |
| WL | Metal3 | first track above the rail |
| VDD | Metal3 | second track, joined to the Metal2 line over the well and to both feedback drains |
| VDD | Metal2 | vertical line over the middle of the well, with a Metal1 strip on each edge to the pull-ups |

The left VSS contact drops to the rail through Via1 and Via2 outside BL. The right VSS contact is on the top edge and comes down a Metal2 line outside BLB. Each feedback drain reaches the VDD track through Via1 and Via2 on its cell edge. VDD takes the second track because the landing of the right feedback drain would come within M2.b of the substrate tie's Metal2 bar on the first.

## Ports

| Port | Metal | Shape |
|---|---|---|
| BL, BLB | Metal2 | vertical lines |
| WL | Metal3 | first track above the rail |
| Q, QB | Metal1 | storage contacts |
| VDD | Metal2 | line over the middle of the well |
| VSS | Metal3 | rail on the bottom edge |

## Ties

- The substrate tie is centred on the bottom right corner, shared by the four cells that meet there, and a Metal2 bar joins it to the right VSS line beside it. On the bottom left corner the feedback drains of the cell and of its mirrored row lie 0.69 um apart, too close for a tie between them under Act.b.
- The NWell tie sits on the top edge over the drain head of the left pull-up, as in the 6T core.

## Pitch

The pitch is 5.25 by 1.47 um, 7.72 um2 against the target of 8 um2. `tests/cells.test` compares the built pitch with the sums below.

The height is the left storage strip, from the bottom edge up.

| Part | um | Rules |
|---|---|---|
| VSS contact centre to the lower gate, through the pull-up dogbone | 0.22 | Cnt.a, Cnt.c, Gat.d |
| NL2 gate | 0.13 | Gat.a |
| feedback bridge between the tracks | 0.29 | Gat.d, NFL width |
| NL1 gate | 0.13 | Gat.a |
| NL1 gate to the Q contact centre | 0.19 | Cnt.f, Cnt.a |
| Q contact centre to the access gate | 0.19 | Cnt.a, Cnt.f |
| access gate | 0.13 | Gat.a |
| access gate to the BL contact centre | 0.19 | Cnt.f, Cnt.a |

The Metal3 rail and two tracks need 1.025 um and the pull-up drain's pSD 1.09 um, so neither binds.

The width adds a feedback term on each side of the 6T core of 3.66 um.

| Part | um | Rules |
|---|---|---|
| feedback drain contact centre, on the cell edge, to the NFL gate through the dogbone | 0.22 | Cnt.a, Cnt.c, Gat.d |
| half the NFL gate | 0.065 | Gat.a |
| half its gate contact pad | 0.15 | Cnt.a, Cnt.d |
| pad to the end caps of the tracks | 0.18 | Gat.b |
| end cap past the storage strip | 0.18 | Gat.c |

# Array floor plan

array8x8 is 8 rows by 8 columns of sram8t, placed by the tiler primitive from `magic/cells/array8x8.tcl`. The top cell holds the 64 instances, the Metal4 straps, the Metal3 VDD buses, the port shapes and one instance of `array8x8_ring`, the cell that holds the guard ring.

## Tiling

Columns alternate between the drawn cell and its mirror about x, so the read-side edges with the substrate ties meet at x = 0, 2, 4 and 6 times the cell width and the right edges with the shared word-line contacts at the odd multiples. Rows alternate the same way about y. The VSS rails lie on the even multiples of the cell height, each shared by a row pair, and the edges with BL, RBL and the NWell ties on the odd multiples.

| Quantity | Value |
|---|---|
| cell pitch | 5.44 by 1.14 um |
| tiled block | 43.52 by 9.12 um |
| VSS rails, Metal3 | 5 |
| VDD lines, Metal2 | 8 |
| VDD buses, Metal3 | 2 |
| tie rows | none |

The NWell columns run unbroken through all rows. The tiler's tie-row count for array8x8 is 0, since every N+ point lies within one cell diagonal (5.6 um) of a corner tie.

## Supplies

The tiler reads the rail model of the cell from its tile entry, with VSS on horizontal rails and VDD on one vertical line per column.

- Each column carries one vertical Metal4 VSS strap, 0.30 um wide, over the Metal2 line that brings the right strip's VSS down. It lands on each VSS rail with a Via3 and on the guard ring's Metal1 at the bottom and top with a full stack whose landings run along the ring.
- Each column's VDD line runs on Metal2 across the ring to a Metal3 bus below and above it, clear of the landings of the VSS stacks. The buses join the eight lines.
- VSS is labelled on the strap of column 0 and VDD on the lower bus. The rails, straps, lines and buses make one VDD net and one VSS net.

## Guard ring

The ring is p+ Activ under pSD with contacts and Metal1 over it, 0.30 um wide. Its inner edge is 0.33 um outside the drawn extent of the tiled block, which is pSD.j plus the pSD enclosure of the ring's Activ. The guardring primitive spaces the contacts of each side from corner to corner at 0.34 to 0.35 um. The ring is joined to VSS through the VSS straps.

## Ports

All ports are labelled in the top cell, on a copy of their line over the first cell of the row or column.

| Port | Metal | Shape |
|---|---|---|
| WL0..7, RWL0..7 | Metal3 | horizontal, one per row |
| BL0..7, BLB0..7, RBL0..7 | Metal2 | vertical, one per column |
| VDD | Metal3 | lower bus |
| VSS | Metal4 | strap of column 0 |

The Q and QB nets of the instances are internal. The 64 Q nets carry plain labels in the top cell under the schematic's names, at the points that the tiler returns from the tile's `nodes` entry. Row r holds WLr and RWLr, and column c holds BLc, BLBc and RBLc, in the order of the schematic that `xschem/array8x8.tcl` generates. That script and the generator of the rbl_8t sheet read the pin offsets of `sram8t.sym` from `xschem/sram8t_pins.tcl`.

## Edges met only in the array

- The pSD of two mirrored pull-up drain heads would be closed across by Magic's GDS writer over the NWell tie, which the height sum prevents.
- The end caps of the Q gates of back-to-back cells meet across the right edge, which the edge term spaces at Gat.b.
- The word-line and read word-line pads on the column edges are drawn whole by both neighbours and merge, which is right, since both cells of a row share the line.

# Word-line driver

`wldriver` in `magic/prims/wldriver.tcl` draws the drivers of one row of sram8t. Each line has a two-stage buffer, so WS drives WL and RS drives RWL without inversion. The driver reads the row height and the y of the WL and RWL tracks from the tile entry that `build_sram8t` gives the tiler, so a driver and its mirror about the shared upper edge fit a mirrored row pair. Its output stages are sized from the column count that it is given, from 1 to 64.

## Floor plan

Every device is two fingers. The gates run along x, the sources sit on both row edges and are shared with the mirrored row, and the drain sits at mid-height. From left to right we have:

- the WS pad and the first WL stage, N then P,
- a well tie on the upper edge, then the WL output stage, P then N, whose output climbs to the WL track in the gap between its islands,
- a substrate tie on the lower edge, then the RS pad and the first RWL stage, N then P,
- a well tie on the upper edge, then the RWL output stage, P then N, whose output climbs to the RWL track.

Each drain bar runs on Metal1 at mid-height from the first stage to the gate contact of the output stage. The islands of one type beside each other share their edge strips and one vertical Metal2 supply line over the tie between them. A Metal3 VSS rail on the lower edge joins the VSS lines, as the bitcell's rail does, and a Metal3 VDD rail on the upper edge joins the VDD lines. The VDD rail stops M3.b short of the RWL track, which the mirrored row has on its side of the same edge.

| Port | Metal | Place |
|---|---|---|
| WS, RS | Metal1 | pad beside the gate contact of the first stage |
| WL, RWL | Metal3 | the bitcell's tracks, out to the right edge |
| VDD | Metal3 | rail on the upper edge |
| VSS | Metal3 | rail on the lower edge |

At 64 columns one row is 15.185 um wide and 1.14 um high, the sram8t row height, and a mirrored pair is 15.185 by 2.28 um.

## Sizing

The load of a line is its gate capacitance and its wiring, both per cell. The WL carries the two access gates of each cell, and the RWL the upper read gate.

- We took the gate capacitance from an ngspice transient of one sg13_lv_nmos of 0.30 by 0.13 um at tt, with the gate ramped from 0 to 1.2 V and the charge that it took divided by 1.2 V. With source and drain at 0 V it is 0.51 fF, and with the drain at 1.2 V 0.45 fF. We size with 0.51 fF for both devices.
- The wiring comes from `signoff extract signoff/sram.toml array8x8`, the R+C netlist of the 8x8. WL3 carries 27.1 fF over its 8 cells, 11.1 fF of it to VSS and 10.1 fF to RWL3, so 3.39 fF a cell. RWL3 carries 17.5 fF there, 4.6 fF of it to RWL2. The plan gives 18.9 fF, 6.0 fF of it to RWL2, and we size the RWL with the plan's 2.36 fF a cell.
- Each line's Metal3 runs 4.8 ohm a cell, from the same netlist.

The output pull-up is 0.02 um wide for each fF of load, rounded up to 10 nm, and the pull-down half of that. The first stage of each line is 1.00 um of PMOS and 0.50 um of NMOS. Every width is at least 0.30 um, two fingers of Act.a.

| Line | Load a cell (fF) | Load at 64 columns (fF) | Pull-up (um) | Pull-down (um) |
|---|---|---|---|---|
| WL | 2 x 0.51 + 3.39 = 4.41 | 282.2 | 5.65 | 2.83 |
| RWL | 0.51 + 2.36 = 2.87 | 183.7 | 3.68 | 1.84 |

We checked the widths with a one-row ngspice estimate in a scratch folder outside the repository. The first stage is driven by a 0.1 ns ramp, and the output stage drives 64 sections of 4.8 ohm and the load of one cell. The rise is the far end's, 10 to 90%, at the five corners of the pattern row. The worst rise, 0.46 ns at fs_hot, leaves more than half of the 1.0 ns of wl_rise_64.

| Line | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| WL rise (ns) | 0.40 | 0.44 | 0.34 | 0.34 | 0.46 |
| WL fall (ns) | 0.35 | 0.39 | 0.35 | 0.36 | 0.37 |
| RWL rise (ns) | 0.37 | 0.42 | 0.32 | 0.32 | 0.43 |
| RWL fall (ns) | 0.34 | 0.39 | 0.34 | 0.36 | 0.36 |
| WL rise at the least stage, 0.30 um both (ns) | 2.55 | 2.95 | 2.35 | 2.18 | 3.28 |

The last row is the fault wl_driver_minimum of the plan, which wl_rise_64 must catch. The estimate leaves out the driver's own drain and the wiring between the driver and the array, which the extracted row pair carries.

## Driver column of the tiler

`tiler -driver 1` places one driver on the left of each row, mirrored as the bitcell rows are, sized for the array's column count. The driver column keeps 0.33 um from the array's box, pSD.j and pSD.c1 between the N islands of the output stages and the bitcells' substrate ties, and each row's WL, RWL and VSS rail cross that gap on Metal3. The driver's VDD lines run over the ring to the Metal3 buses, and the ring encloses the driver column. WS0.. and RS0.. become the array's row ports, and the tiler returns WL0.. and RWL0.. as inner nets, which the builder labels in the top cell without making them ports. The tiler refuses drivers on a cell whose array needs tie rows, since the driver column has no gap for them.

## Row pair

rowpair64 in `magic/cells/rowpair64.tcl` is the tiler with `-driver 1` at 2 rows and 64 columns of sram8t, with its ring. It is 365.235 by 5.18 um. The driver column is 15.185 um wide and keeps the sram8t row pitch of 1.14 um, so each driver and its mirror fill a row pair. `magic/cells/rowpair64_netlist.tcl` types its schematic into `build/spice/rowpair64.spice` around the built sram8t subcircuit, with the widths of the sizing table, so LVS compares the drawn drivers with the planned ones.

| Port | Metal | Place |
|---|---|---|
| VDD | Metal3 | lower bus |
| VSS | Metal4 | strap of column 0 |
| WS0, RS0, WS1, RS1 | Metal1 | pads of the drivers' first stages |
| BL0..63, BLB0..63, RBL0..63 | Metal2 | over the first cell of each column |

The supplies come first in the port order. With VDD last of 198 ports, ngspice wrote `{vdd}` for VDD in the cell's resistor lines, because the sign-off defines a parameter vdd and appends a `.param` line to every deck. The braced name is a node of its own, so the cell's VDD net was cut from its port, and in the first runs the supply of the drivers sank to 0.52 V within 2 ns while the bench's `supply` still read 1.2 V. In small trials the same happened with VDD 100th of 101 ports and not 99th of 100, nor first of 198.

WL0, RWL0, WL1 and RWL1 are inner nets, labelled in the top cell over the last cell of their row. Magic's R+C extraction keeps the net's name at its label, so `v(xrow.wl0)` in a deck is the far end of WL0. The 128 Q nets carry plain labels as in array8x8.

## Checks

`signoff run signoff/array64.toml` signs rowpair64 off with kit DRC, LVS of 1040 transistors and 198 ports, R+C extraction and the bench wordline_64 at the five corners of the pattern row, which doc/benches.md describes with its results. `make check-layouts` runs the LU.b, guard-ring and wide-metal checks of `checks/` on it, and all three pass. The fault wl_driver_minimum of that configuration draws both output stages at 0.30 um in the layout and in the typed netlist, and fails wl_rise_64 at all five corners.

We compared the wiring of one row of rowpair64 with the hand estimate of the sizing table once, from the capacitors on each line's pieces in the R+C netlist of rowpair64 that the sign-off extracted in the CI run of commit 9bcc778. The extraction also carries the Metal3 from the driver to the array and the driver's output landing, which the estimate leaves out.

| Line | Extracted (fF) | A cell (fF) | Estimate (fF) | Difference |
|---|---|---|---|---|
| WL0 | 218.6 | 3.42 | 64 x 3.39 = 217.0 | +0.7% |
| RWL0 | 138.0 | 2.16 | 64 x 2.36 = 151.0 | -8.6% |

WL0 couples 92.9 fF to VSS and 80.6 fF to RWL0. RWL0 couples 36.5 fF to RWL1 of the mirrored row, 0.57 fF a cell, as in the 8x8. The RWL estimate took the plan's 18.9 fF of the 8x8, which is 8% above the 17.5 fF of our own 8x8 extraction, so the RWL stage is sized with that margin. The comparison with the same lines in the C extraction of array64x64 waits for that cell.

# Column

column64 in `magic/cells/column64.tcl` is the tiler at 64 rows and 1 column of sram8t, with its ring and without drivers. It is the slice of one full column of the 64x64 array, and bitline_64 runs on it. `magic/cells/column64_netlist.tcl` types its schematic into `build/spice/column64.spice` around the built sram8t subcircuit.

## Floor plan

Rows alternate between the drawn cell and its mirror about y, as in array8x8, and the single column is the drawn cell. The VSS rails lie on the even multiples of the row height, 33 of them, and one Metal4 strap over the column lands on each rail and on the ring at both ends. The column's Metal2 VDD line crosses the ring to a Metal3 bus below and above it. Over one column a bus would be no more than its Via2 landing, 0.29 by 0.20 um, which fails M3.d, so the tiler grows any bus shorter than that along x to 0.72 um. The buses of array8x8 and rowpair64 are long enough already and do not move.

| Quantity | Value |
|---|---|
| cell pitch | 5.44 by 1.14 um |
| tiled block | 5.44 by 72.96 um |
| cell with ring and buses | 7.00 by 75.86 um |
| VSS rails, Metal3 | 33 |
| tie rows | none |

The tiler puts in no tie row. The column is 5.44 um wide, so every N+ point lies within LU.b of a side of the ring, and `checks/latchup.py` finds the largest distance to a working tie at 1.851 um against 20 um.

## Ports

Every port is labelled in the top cell on a copy of its line over one cell. The bit lines are labelled over row 0, so a bench meets them at that end, and row 63 holds the cell farthest from the periphery.

| Port | Metal | Place |
|---|---|---|
| VDD | Metal3 | lower bus |
| VSS | Metal4 | the strap |
| WL0..63, RWL0..63 | Metal3 | horizontal, over the cell of each row |
| BL0, BLB0, RBL0 | Metal2 | vertical, over the cell of row 0 |

The supplies come first in the port order, for the reason given under the row pair, since the column has 133 ports. The 64 Q nets carry plain labels as in array8x8.

## Checks

`signoff run signoff/array64.toml` signs column64 off with kit DRC, LVS of 512 transistors and 133 ports, R+C extraction and the bench bitline_64 at the five corners of the pattern row, which doc/benches.md describes with its results. `make check-layouts` runs the LU.b, guard-ring and wide-metal checks on it, and all three pass. No line of the column is wide enough for a wide-metal space rule.

In the R+C netlist, RBL0 carries 17.8 fF of wiring over its 64 cells, BL0 28.0 fF and BLB0 33.5 fF.
