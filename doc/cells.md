# Bitcell floor plan

The 6T and 8T cells share one core, drawn by `core6t` in `magic/cells/core.tcl` from the primitives xpair, access and tapstrap. The 8T adds the readstack primitive on the right of the core. Every size comes from `magic/cells/sizes.tcl`, and `make views` fails when the schematic netlist carries other sizes.

## Ports

| Port | sram6t | sram8t | Metal | Direction of the shape |
|---|---|---|---|---|
| BL, BLB | yes | yes | Metal2 | vertical, over the storage-node columns |
| WL | yes | yes | Metal3 | horizontal, strapped to the word-line poly at the cell centre |
| RWL | | yes | Metal3 | horizontal |
| RBL | | yes | Metal2 | vertical, over the read bitline strip |
| Q, QB | yes | yes | Metal1 | vertical storage-node strips |
| VDD | yes | yes | Metal1 | rail on the top edge |
| VSS | yes | yes | Metal3 | rail on the bottom edge |

## Devices

| Device | Instance | W (um) | L (um) |
|---|---|---|---|
| pull-down | MPDL, MPDR | 0.45 | 0.13 |
| access | MAXL, MAXR | 0.30 | 0.13 |
| pull-up | MPUL, MPUR | 0.15 | 0.13 |
| read stack, gate RWL | MRDU | 0.30 | 0.13 |
| read stack, gate QB | MRDL | 0.30 | 0.13 |

## Core

The cell is mirror-symmetric about its vertical centre line. From the bottom edge up we have:

- the bitline contacts, centred on the bottom edge and shared with the mirrored row below,
- the access devices, whose strips rise from those contacts and are gated by one horizontal word-line poly,
- the pull-down row, with the storage-node contacts Q and QB inside and the VSS source contacts on the two vertical edges,
- the cross-coupling, where each gate line branches sideways to a poly contact on the opposite storage-node strip, one branch above the other,
- the pull-up row, with its VDD source contacts on the vertical edges,
- the VDD rail and the NWell ties on the top edge.

The upper cross-coupling branch sits at least as high as the read stack needs for its storage-gate contact, in the 6T as well, so both cells are built from one core. At the starting sizes the rules of the core set it higher anyway.

The pull-up devices are 0.15 um wide, narrower than a contacted diffusion, so they are dogbones. Their contact regions keep Gat.d from the gate lines, which sets the contact to gate spacing of both rows to 0.14 um instead of the 0.11 um of Cnt.f.

The supply contacts on the vertical edges, the corner ties and the bottom-edge bitline contacts are drawn whole in every cell. In an array the mirrored neighbour draws the same shape in the same place, so each costs half a cell or a quarter at a corner.

## Departures from the track plan

- **VSS on Metal3.** The bottom edge carries the bitline pads, so it takes no Metal1 rail. VSS runs on a Metal3 rail along that edge instead, fed by a via stack on each corner substrate tie. The word line runs on Metal3 above it at M3.b.
- **Corner ties.** The substrate ties sit on the two bottom corners and the NWell ties on the two top corners, each shared by the four cells that meet there. A tie butted against the VSS source contacts was not possible, because pSD.j keeps pSD 0.30 um from every NFET gate and the pull-down gates sit 0.22 um from those contacts. The substrate tie rises along the cell edge to meet pSD.k, and it is as wide as pSD.j from the word-line gates allows.
- **Read port on the pull-down row.** The read stack continues the pull-down row to the right of the right VSS contact, which is its source. Its drain turns down into a strip that ends in the RBL contact on the bottom edge, shared with the row below like the bitline contacts. A Metal1 jumper at the level of the upper cross-coupling branch carries QB to the lower read gate.

## Pitch

The pitch is the abutment box that the builders set. The tests in `tests/cells.test` compare the built pitch with the sums below.

| Cell | Width (um) | Height (um) | Pitch area (um2) |
|---|---|---|---|
| sram6t | 2.18 | 2.635 | 5.74 |
| sram8t | 3.315 | 2.635 | 8.74 |

The 6T width is twice the run from the supply contact centre to the cell centre. That is half a contact (0.08), the dogbone clearance Cnt.c plus Gat.d (0.14), a gate length (0.13), Gat.b from the gate line to the storage-node poly pad (0.18), half a pad (0.15), then half a bitline (0.10), M2.b (0.21) and half the word-line via landing (0.10).

The height is the sum of these rows.

| Part | um | Rules |
|---|---|---|
| bitline contact to word-line gate, and the gate | 0.32 | Cnt.a, Cnt.f, Gat.a |
| word-line poly to the pull-down gate end, and the end cap | 0.36 | Gat.b, Gat.c |
| pull-down row | 0.45 | device width |
| cross-coupling gap | 0.835 | Cnt.e, Cnt.a, Gat.b, Cnt.d |
| pull-up contact row | 0.30 | Cnt.a, Cnt.c |
| pull-up diffusion to the top edge | 0.37 | pSD.c, Magic's pSD closing |

The last row was 0.36 um (pSD.c, pSD.d1 and half a tie) until the array was tiled. Magic's GDS writer grows pSD by 0.185 um, merges and shrinks it back, so it closes any pSD gap narrower than 0.37 um across cells. The pull-up pSD of two mirrored rows was 0.36 um apart, and the closed gap around the well ties left pSD slivers (pSD.a, pSD.l). The pull-up pSD now ends 0.19 um below the top edge, which costs 10 nm of height.

The 8T adds 1.135 um to the width. That is the lower read gate at the dogbone clearance from the source contact (0.285 to its centre, 0.35 to its far edge), Gat.b to the upper gate (0.18), the upper gate (0.13), Gat.d from its end cap to the read bitline strip (0.07), the strip (0.30) and half of Act.b to the mirrored neighbour (0.105).

## Drawn area

The sign-off measures `CELL.area_um2` on the bounding box of the lone cell, which holds the shared shapes whole and the NWell that encloses them. The figures below come from `signoff run signoff/sram.toml` on the layouts of commit 3ba3065.

| Cell | Bounding box (um) | sign-off area (um2) | area_8t limit |
|---|---|---|---|
| sram6t | 3.10 by 3.24 | 10.044 | |
| sram8t | 3.775 by 3.24 | 12.231 | at most 8 (stretch) |
| array8x8 | 28.76 by 22.83 | 656.59 | |

The stretch row area_8t is missed. Beyond the pitch, the box grows by NW.c plus half a contact region on the left (0.46), by NW.e plus half a tie on the top (0.39) and by the bitline pad on the bottom (0.215). That pad is as tall as M1.d needs for a pad 0.21 um wide. Our goal of 6 um2 for the 8T would need a different floor plan, and that work has not started.

# Array floor plan

array8x8 is 8 rows by 8 columns of sram8t, placed by the tiler primitive from `magic/cells/array8x8.tcl`. The top cell holds the 64 instances, the Metal4 straps, the port shapes and one instance of `array8x8_ring`, the cell that holds the guard ring. The ring has a cell of its own because its contacts cut its Activ and Metal1 into many tiles, which would take the top cell's file past 50 KB.

## Tiling

Columns alternate between the drawn cell and its mirror about x. Even columns are drawn as the cell, so the core edges with the supply contacts and corner ties meet at x = 0, 2, 4, 6 and 8 times the cell width. The read stacks of the odd and even columns meet back to back at the odd multiples. Rows alternate the same way about y. The VDD rails lie on the odd multiples of the cell height, each shared by a row pair, and the VSS rails and bitline contacts on the even multiples, from the bottom edge to the top edge of the array.

| Quantity | Value |
|---|---|
| cell pitch | 3.315 by 2.635 um |
| tiled block | 26.52 by 21.08 um |
| VDD rails, Metal1 | 4 |
| VSS rails, Metal3 | 5 |
| tie rows | none |

The tiler adds a tie row at a shared VSS edge wherever a point of N+ Activ would otherwise lie more than 20 um from a substrate tie. It counts the guard ring as a tie. sram8t carries its own corner ties, and every N+ point of the cell lies within one cell diagonal (4.2 um) of the corner tie at its origin, so the count for array8x8 is 0. The tiler's tests compare its count with hand counts for a cell without ties.

## Supply straps

Each column carries two vertical Metal4 straps, 0.30 um wide. In the drawn cell the VSS strap runs over the cell centre at x = 1.09 um, between BL and BLB, and the VDD strap at x = 2.28 um, between BLB and RBL. Mirrored columns mirror the positions.

- A VDD strap lands on each VDD rail with a stack of Via1, Via2 and Via3 and Metal2 and Metal3 landings that run along the strap.
- A VSS strap lands on each VSS rail with a Via3, and on the guard ring's Metal1 at the bottom and top sides with a full stack whose landings run along the ring.
- The VDD and VSS pins are labelled on the straps of column 0. The rails and straps make one VDD net and one VSS net.

## Guard ring

The ring is p+ Activ under pSD with contacts and Metal1 over it, 0.30 um wide. Its inner edge is 0.33 um outside the drawn extent of the tiled block, which is pSD.j plus the pSD enclosure of the ring's Activ. The guardring primitive spaces the contacts of each side from corner to corner at 0.34 to 0.35 um. The ring is joined to VSS through the VSS straps.

## Ports

All ports are labelled in the top cell, on a copy of their line over the first cell of the row or column.

| Port | Metal | Shape |
|---|---|---|
| WL0..7, RWL0..7 | Metal3 | horizontal, one per row |
| BL0..7, BLB0..7, RBL0..7 | Metal2 | vertical, one per column |
| VDD, VSS | Metal4 | vertical straps |

The Q and QB nets of the instances are internal. Row r holds WLr and RWLr, and column c holds BLc, BLBc and RBLc, in the order of the schematic that `xschem/array8x8.tcl` generates.

## Edges met only in the array

Three clashes showed up only when the cells were tiled, and the bitcell now avoids each of them.

- The pull-up pSD of two mirrored rows was closed across by Magic's GDS writer, as described under Pitch above.
- The NWell of the lone cell had a notch on its top edge between the two well ties. Two mirrored rows turned the notches into a 0.1 um gap (NW.b). The core's NWell now reaches the top edge across the whole pair.
- The word-line Metal1 pad reached 0.04 um from the bottom edge, so the pads of two mirrored rows were 0.08 um apart (M1.b). The pad now keeps half of M1.b from the edge.
