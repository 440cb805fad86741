Design review findings
======================

This table lists the findings R1 to R12 of "Design review of the nest-cells plan", those of "Review of the array, bench and study work" (R13 to R20), and those of the later reviews that the built parts answer so far, R21 to R24 of "Review of the compact floor plan", R25 to R29 of "Review of the pattern, views and thin-cell work", R30 to R34 of "Review of the variant command", and R35, R37 and R39 of "Review of the next release", each with its failing case, the severity the review gives it, our fix or the reason for none, and the test or run that covers it. A cover marked not built yet names the part that is missing and what will cover the finding once that part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Id
     - Case
     - Severity
     - Fix
     - Cover
   * - R1
     - The Verilog model check in ``make test`` reads pattern words that only a later sign-off run writes.
     - serious
     - ``make check-model`` runs after ``signoff run``, reads the words of the tt run and fails if they are missing or short. ``make test`` keeps only unit tests on words in ``tests/cases/``.
     - ``make check-model`` in ``.ci/run``, right after the sign-off. The pytest cases of ``tests/test_model.py`` run it on the words files of ``tests/cases/model/``, and a missing, empty, short, long or garbled file, a file without its header and one with a bit flipped must each fail.
   * - R2
     - A deck with its own supply or ``.temp`` can measure hold_8t at 1.2 V under the 0.45 V row retention_snm, and a deck with CACE tokens does not parse.
     - serious
     - The testbench takes its supply only from ``{vdd}`` and holds no ``.temp``, ``.lib``, ``.param vdd`` or CACE token, and make fails on a deck that holds one. CACE gets a thin template per bench that includes the built deck. Every deck echoes its supply.
     - ``checks/deck_lint.py`` runs on every deck in ``make views``. ``tests/test_deck_lint.py`` runs it on the decks of ``tests/cases/decks/``, one clean and one for each of ``.temp``, ``.lib``, ``.param vdd`` alone and in a list, a CACE token, ``option temp`` in the control block and a literal level in a DC, PULSE and PWL source, and each bad deck must fail on its line. Every deck prints ``supply``, and the rows of R14 judge it. The CACE templates under ``cace/templates/`` include the built deck less its copy of the cell and set the conditions themselves, and ``checks/cace_lint.py`` in ``make views`` checks them (see R26).
   * - R3
     - Mirrored rows share one Metal1 rail per row pair, so the array splits into four VDD islands, and a rail on the bitline-pad edge is cut.
     - serious
     - The tiler draws vertical Metal4 VDD and VSS straps with a via stack onto every rail and puts the supply pins on them. The bitline-pad edge takes no Metal1 rail.
     - The sign-off's LVS of array8x8, which matches 512 devices and 42 ports with one VDD and one VSS port. The pattern row runs on the same array at five corners, and a VDD island would leave its cells unpowered.
   * - R4
     - Datasheets at every corner put ``make`` at 8 to 10 minutes against its budget and repeat the sign-off's simulations.
     - moderate
     - CI runs ``make views``, which stops before the datasheets, and ``make datasheets`` runs outside CI. ``make test`` runs CACE on one bench, at ff_hot and 0.45 V as R26 asks, and a fault build remakes only the patched cell.
     - The wall time of each step, which ``.ci/run`` prints, and the time of ``make datasheets`` in ``doc/benches.md``.
   * - R5
     - A nodeset cannot change between DC sweeps, so the second side of write_8t starts in the state it writes, and leakage_8t has the same trap.
     - moderate
     - Each deck holds two instances of the cell with their own sources and nodesets. It prints each start state and fails if one is wrong.
     - The write_margin row at every corner and the standby_leakage row at tt, each on the two-instance deck, and ``tests/test_start_states.py`` in ``make test``. It runs four decks of ``tests/cases/benches/`` through ``signoff sim``, write_8t with both nodesets reversed and with only the write-1 side reversed, and leakage_8t with each stored state reversed. Each must end its run with the sentence of the start check that it breaks, and each must differ from the built deck in its ``.nodeset`` line alone.
   * - R6
     - With no start state and the same word in every row, the checkerboard becomes column stripes and an opened bitline contact escapes.
     - serious
     - Every cell starts at Q = 1 by an initial condition that the bench checks, and the checkerboard alternates 0x55 and 0xAA from row to row.
     - The pattern_8x8 deck starts every cell at Q = 1 by an ``.ic`` on its labelled Q net and ends the run with status 1 if one of the 64 starts below half the supply. Its checkerboard alternates 0x55 and 0xAA from row to row, and in array8x8 the cells that share a bitline contact are neighbours across a row edge, so they hold opposite bits. The fault bitline_open cuts the BL access diffusion of the cell of row 3, column 4 and must fail spec:pattern. Its run at tt (``signoff sim signoff/sram.toml pattern_8x8 --corner tt`` on a patched copy of commit 4458296) passed the start check and read 2 wrong bits, that cell in the all-zeros word and in the checkerboard, where it holds 1 against 0.
   * - R7
     - A met row can return to the project's pending list while it still stands on the locked list, so the run ends SIGNOFF OPEN and CI passes.
     - serious
     - A row first met on main is deleted from the locked list as well, and so is a fault once caught, so neither can return.
     - The lock check of the sign-off, and the pending list that ``.ci/run`` prints.
   * - R8
     - At a cell ratio of 1.0 the estimate gives about 147 mV against 120 mV and a Monte Carlo mean minus 3 sigma of 70 to 85 mV against 40 mV, so pd_ratio_one fails neither read SNM row.
     - moderate
     - None to the design, which is never weakened to catch a fault. The kit's own bitcell uses a cell ratio of 1.0. Each entry that survives stays on the pending list under its own name with its measured figures.
     - The entries pd_ratio_one_read and pd_ratio_one_mc apply ``tests/faults/pd_ratio_one.patch`` and rebuild only sram6t. In the sign-off run of the working tree on top of commit 3ba3065 both survive. The extracted cell at a cell ratio of 1.0 reads 146.5 mV at its worst corner, fs_hot, against 120 mV. Over the 40 samples at tt its read SNM has a mean of 202.4 mV and a sigma of 11.0 mV, so the mean minus 3 sigma is 169.4 mV against 40 mV. Both stand on the pending list as ``sram:faults:pd_ratio_one_read`` and ``sram:faults:pd_ratio_one_mc``. The sigma is about half the 20 mV that the plan expected, which is why the second figure lies well above the estimate.
   * - R9
     - The pending list holds the next release's items, and no release is cut while the list holds a row.
     - moderate
     - None. The list holds every item of the specification that is not built, so the first release waits for the next release's items.
     - The pending list that ``.ci/run`` prints.
   * - R10
     - The lock had 9 corners with no tt at -40 or 125 C, so the binding rows were never judged there.
     - moderate
     - tt_cold and tt_hot are added to the lock, which tightens it to 11 corners.
     - ``signoff/sram.toml`` includes the locked limits file with its 11 corners, and the sign-off's lock check compares it.
   * - R11
     - The fault bitline_open reruns the pattern at 5 corners in series, so at 3 minutes a run CI passes 60 minutes on 2 cores.
     - serious
     - One pattern run must take at most 2 minutes at ss_cold on one core on the extracted array. The budget counts the fault as build, extraction and 5 runs.
     - One pattern run at ss_cold on one core took 111 s of analysis for 1516 accepted time points (``ngspice -b`` on the ss_cold deck of ``signoff sim signoff/sram.toml pattern_8x8 --corner ss_cold`` on commit 4458296, with ``rusage``), against the 2-minute limit. On the thin array, in the CI run of commit b367af2 on 2 cores, each pattern run took 98 to 117 s of wall time, 117 s at ss_cold. ``make bench-pattern`` repeats the measurement, and ``doc/benches.md`` gives the levers tried, the step-control comparison and the CI budget recomputed with the measured figures.
   * - R12
     - A full tie strap on each rail brings the 8T to 8.0 to 8.6 um2 against the 8 um2 stretch limit.
     - moderate
     - Each bitcell carries no full-length strap. Its substrate ties sit on the two bottom corners and its NWell ties on the two top corners, each drawn by tapstrap at its shortest length and shared by the four cells that meet there. A tie butted against the source contacts was not possible, because pSD.j keeps pSD 0.30 um from the pull-down gates, which sit 0.22 um from those contacts.
     - The sign-off's DRC of the lone cells, and the area_8t row on the figure sram8t.area_um2. The row is still missed, and ``doc/cells.md`` gives the figure and the rules that set it.
   * - R13
     - The retention search lowers the cell supply inside one run while ``{vdd}`` stays at 1.2 V, so a rotated grid tied to ``{vdd}`` drives the forced node past the rails, both lobes read near 0.9 V at every step and retention_drv passes for any cell.
     - serious
     - ``benches/snm_rotated.inc`` is written once and takes the cell supply of each step, which sets its grid. retention_8t steps VDD, BL, BLB and RBL together, and the word lines stay at 0. The lobes run from the metastable crossing to the next crossing, as in R8's findings, not by sign or by halves split at u = 0.
     - ``make check-retention-grid`` in ``make test`` runs retention_8t and hold_8t at 0.45 V at tt, and ``checks/retention_grid.py`` fails if the two SNMs lie more than 2 mV apart. Its pytest cases hold pairs 1.99 mV and 2.01 mV apart on both sides, a garbled, missing, doubled and truncated figure and a voided run. The fault retention_step_order measures each level before it sets the supplies and fails the check. The fault retention_supply_fixed leaves the cell supply at 1.2 V, and the row supply_retention_drv fails it. The fault retention_grid_fixed plants the case of the finding, a grid left at the corner's supply, and it survives (see the findings of the retention search below). It stands on the pending list.
   * - R14
     - The xschem source saved with a literal supply of 1.2 passes the lint of R2, and retention_snm then runs at 1.2 V and passes, because nobody reads the printed supply.
     - serious
     - Rows of our own on each bench's ``supply`` within 1 mV of the corner's 1.2 V, and one on hold_8t's ``supply`` at 0.45 V, and a lint case with a literal supply.
     - The rows supply_hold_8t, supply_read_6t, supply_read_8t and supply_retention in ``signoff/sram.toml``, judged in every sign-off run, and the lint cases ``supply_literal``, ``pulse_literal`` and ``pwl_literal`` of ``tests/cases/decks/``.
   * - R15
     - At ff, 125 C and 0.4 V the hold_snm row asks for 300 mV, but a square cannot exceed half the supply, so the crossing can be neither mended nor kept on the pending list.
     - serious
     - At the crossings the cells are judged on function, a hold SNM of at least 30 mV, a write with the word line at the supply and a correct read, and the margins are reported without a pass mark.
     - The crossings section of ``doc/study.md``, from ``make study``, which runs hold_8t, read_6t, write_8t and rbl_8t at ss, -40 C at 1.2 V and 0.4 V, and at ff, 125 C and 0.4 V, and tables each function with its figure. A function that fails there stands on the pending list as a ``miss:`` row with its figure.
   * - R16
     - The array work dropped the pattern timing of R11, so the straps, ring and R+C extraction that set its cost would be fixed before anyone knew whether bitline_open fits the fault budget.
     - serious
     - The array work runs one transient of the RC-extracted array at ss_cold on one core with the pattern's event count, and records it.
     - The probe ran on the layouts of commit 3ba3065 and took 626 s for 11071 accepted time points, with the step capped at 50 ps. It led to the pattern bench's stimulus, whose edges share two instants a cycle, and the probe under ``benches/probe/`` is removed now that the bench has landed. The timed run of the bench stands under R11.
   * - R17
     - pd_ratio_one needs one entry for each row it must fail, and one pending key cannot cover two survivors, so the run ends SIGNOFF FAIL.
     - moderate
     - Two named entries, pd_ratio_one_read and pd_ratio_one_mc, each listed under its own name while it survives.
     - The faults check of the sign-off, which runs both entries, and the two rows ``sram:faults:pd_ratio_one_read`` and ``sram:faults:pd_ratio_one_mc`` on the pending list.
   * - R18
     - The guard ring check asked for a closed loop of contacts, which are separate squares, so it would fail a correct ring.
     - moderate
     - ``checks/guard_ring.py`` asks for closed loops of Activ under pSD and of Metal1 around every gate, and for contacts on every side at most 0.50 um apart, a limit it prints with its reason.
     - The ring check's pytest cases, among them a gap in the Activ loop, a gap in the Metal1 loop, a ring without pSD, a side with its contacts 0.505 um apart that fails and one at 0.50 um that passes, and the guard_ring fault.
   * - R19
     - The guard ring is a working tie and eight columns are 26.5 um wide, so a tie-row count test at 8, 64 and 65 rows reads 0 and cannot fail.
     - moderate
     - The tiler's count is tested on a 3.3 by 2.6 um cell without ties, at sizes where the ring alone does not reach every point.
     - The tcltest cases of ``tests/tiling.test``, each against a hand count: 16 by 16 gives 1, 64 by 64 gives 4, 15 rows against 16 and 12 columns against 13 on either side of the first tie row, and 8 by 8 gives 0.
   * - R20
     - The short study in CI had no budget line, and a variant run under the name sram would empty the sign-off's folder before ``make check-model`` reads the pattern words.
     - moderate
     - Each variant is drawn into ``build/study/VARIANT/`` and run under the configuration name ``study-VARIANT`` with its own output folder. ``make study-short`` runs after the sign-off and has its own line of 5 minutes on 2 cores in the plan's budget.
     - ``.ci/run`` prints the wall time of ``make study-short`` beside its 300 s budget. The sign-off's folder ``build/signoff/sram/`` is only read by the study, by ``study/agreement.py``.
   * - R21
     - Every bitline contact sits on a row edge and both mirrored cells draw it whole, so leaving it out of one instance opens nothing.
     - serious
     - ``tests/faults/bitline_open.patch`` cuts the BL access diffusion of the cell at row 3, column 4 20 nm short of its shared contact, which the cell of row 2 still draws.
     - The bitline_open entry, which must fail spec:pattern. Its run at tt on a patched copy read 2 wrong bits and did not void.
   * - R22
     - Point symmetry puts a bitline, a VSS and a VDD contact on each row edge, so no supply fits a Metal1 rail and a lone cell would come out of LVS with VSS in two pieces.
     - serious
     - VDD runs on Metal2 over the well column. VSS of the left strip lands on a Metal3 rail on the shared bottom edge, and VSS of the right strip comes down to it on Metal2. ``doc/cells.md`` gives the height sums of this choice and of VSS on Metal4. The tiler joins the rails with Metal4 straps and the VDD lines with Metal3 buses.
     - The sign-off's LVS of the lone cells (7 and 9 ports, one VDD and one VSS) and of array8x8 (42 ports).
   * - R23
     - The read strip left no room for the substrate tie on the read-side edge, the end caps of back-to-back cells broke Gat.b, and sram6t had no tie site.
     - moderate
     - A tie term of 0.48 um on the read-side edge and on the tie edge of sram6t, and an edge term of 0.27 um on the other edge, both in the width sums.
     - The sign-off's DRC of the lone cells and the array, ``checks/latchup.py`` on every layout, and the tie_contact and tie_implant faults.
   * - R24
     - The NWell tie over the first pull-up's drain head lies in a pSD gap that Magic's GDS writer closes.
     - moderate
     - The height is set so that the drain heads' pSD of mirrored rows lie 0.38 um apart, and the tie is counted in the height sum.
     - The sign-off's DRC of array8x8, ``checks/latchup.py`` on array8x8 and the well_tie_contact fault.
   * - R25
     - The top cell of array8x8 labels only its 42 ports, so under a layout fault the storage nets lose their names, ngspice ignores the ``.ic`` and the start check voids the run, which is a crash and not a catch.
     - serious
     - The tiler returns the position of the Q node of every instance from the tile, and the array builder draws a Metal1 square of M1.a on it in the top cell with a plain label under the schematic's name, ``Q_row3_column4`` for example, and no port.
     - The sign-off's LVS of array8x8 still reports 42 pins, and the bitline_open run at tt under R6 prints its figures with the start check passing. The tcltest cases ``tiler-nodes-mirrored`` and ``tiler-nodes-shifted`` compare the node positions of a mirrored 2 by 2 array and of a row above a tie row with hand positions.
   * - R26
     - A token with a default, such as ``CACE{corner=mos_tt}``, runs every datasheet corner at tt when its condition is misnamed, and CACE, unlike the sign-off, keeps the deck's copy of the schematic cell, which ngspice takes as the first definition. A check at tt sees neither, and a limit with the wrong sense changes no figure.
     - serious
     - No template token carries a default, and no default condition holds a value. ``cace/split_deck.py`` takes every library cell's definition out of the deck that a template includes, so the extracted cell is the only one. The CACE comparison runs at ff_hot and 0.45 V, and ``make datasheets`` compares every figure and every verdict with the sign-off's.
     - ``checks/cace_lint.py`` in ``make views`` and its pytest cases, one for each fault it names. ``make check-cace-hold`` in ``make test``, whose check reads the netlist that CACE ran, and its pytest cases with pairs 0.99 mV and 1.01 mV apart in both orders, a missing and a garbled figure, a second definition of sram8t, a definition outside the extracted netlist and a token left in the netlist. ``cace/datasheet.py`` in ``make datasheets``, whose pytest cases include a limit with the wrong sense and a verdict that differs from the sign-off's.
   * - R27
     - A supply row of the pattern deck written like the others holds at all 11 corners, so the pattern would run 11 times instead of 5.
     - moderate
     - The row supply_pattern_8x8 takes the pattern row's five corners, with its reason.
     - The sign-off runs pattern_8x8 at tt, ss_cold, ff_hot, sf_cold and fs_hot only, and the step times that ``.ci/run`` prints.
   * - R28
     - A bitcell model that drives RBL high when it does not pull it low shares RBL with seven others, so a read of 0 gives x in Icarus and the model check fails on a correct design.
     - moderate
     - The 8T model drives RBL only low and leaves it undriven otherwise, and the RBL nets of the array model are ``tri1``, standing for the precharge.
     - ``make check-model`` on the words of the tt pattern run. We tried an 8T model that drives RBL high instead, and every bit that should read 0 came out x.
   * - R29
     - If ``make views`` wrote the committed LEF files, CI would overwrite them before the sign-off, and the rebuilt check would compare a view with a fresh copy of itself.
     - moderate
     - Magic writes ``build/lef/`` in ``make views``, and only ``make lef-views`` copies the files to ``views/lef/``, where they are committed. CI never writes ``views/``.
     - The sign-off's lef check on the three committed files and its rebuilt check, which compares each with the one just built. On a scratch copy with the SIZE line of ``views/lef/sram6t.lef`` changed by hand, ``signoff run signoff/sram.toml --only rebuilt`` failed with "views/lef/sram6t.lef: differs from build/lef/sram6t.lef".
   * - R30
     - ``signoff run study/study.toml -D variant=pd060`` passes DRC, LVS and extraction and then ends SIGNOFF FAIL, because the included limits carry the array's pattern row and study.toml has no read_8t bench, so a command that waits for a clean whole run never reaches its benches.
     - serious
     - ``make variant`` passes the variant through ``signoff run --only drc,lvs,pex`` of ``signoff/variant.toml``, whose paths point at ``build/variants/$variant``, and runs every bench of the specification, read_8t included, through ``signoff sim``, one run a bench and corner. The margins table prints the pattern row as not run on a bitcell variant, and ``ARRAY=1`` tiles the variant's array and runs it through ``signoff/variant_array.toml``.
     - ``make variant NAME=pd060 SIZES="pulldown_width 0.60"``, whose table the README quotes, and the drawn-size run of ``make check-variant`` in ``.ci/run``, which runs every bitcell bench at tt.
   * - R31
     - ``make test`` runs before the sign-off in ``.ci/run``, so on a fresh clone an agreement test has no report to compare with, and a fault that drops SIZES from the layout alone is stopped by LVS before any comparison.
     - serious
     - ``make check-variant`` runs after the sign-off, reads its ``report.json`` and ``values.csv`` and fails when either is missing or the run is not whole. Each figure at tt must lie within 1 mV of the sign-off's, 1% for leakage. The fault patch drops SIZES from the layout and from the netlist of the variant builder, and the twin check, which needs no report, fails when pd060's hold SNM at tt lies within 1 mV of the drawn cell's.
     - ``make check-variant`` and ``make check-variant-twin`` in ``.ci/run``, the fault entry variant_sizes_dropped, and the pytest cases of ``tests/test_variant.py``, which run both checks on the cases of ``tests/cases/variant/`` at 0.99 and 1.01 mV and at 0.99% and 1.01% of leakage on either side, and on a missing row, a garbled or headless file, a missing report and a partial run, each of which must fail.
   * - R32
     - One variant with CACE at every corner costs about 20 core-minutes, and the drawn run, the twin and the faulted twin in ``make test`` would take about 30 minutes on 2 cores.
     - serious
     - The runs in CI are at tt without mismatch samples and without CACE, after the sign-off. The twin runs hold_8t alone, and so does the faulted twin in the sign-off's fault phase. The datasheet comes only with ``DATASHEET=1``, with CACE's jobs spread over the cores.
     - The wall time of ``make check-variant`` that ``.ci/run`` prints, against the plan's budget of 3 minutes on 2 cores. After our sign-off run of branch variant, made before commit 23df578, ``make check-variant CHECK_JOBS=2`` took 71 s on 2 cores of a shared machine, 39 s of it for the drawn sizes at tt. In that run's fault phase the twin check took 30 s on a clean copy and 31 s on the copy with variant_sizes_dropped. ``make variant NAME=pd060 SIZES="pulldown_width 0.60" VARIANT_JOBS=8 DATASHEET=1`` on commit 92dfe76 took 219 s on 8 cores, 92 s of it for CACE and the comparison of its 202 points with the variant's runs, against 128 s without the datasheet.
   * - R33
     - At the mean plus 3 sigma a 4096-cell array holds about 5.5 failing cells and 0.4% of arrays keep their data, and at the worst of 1000 samples only a few percent do.
     - serious
     - The retention supply is stated for an array yield Y as the mean plus z sigma with z = Φ⁻¹(1 − (1 − Y)/4096), 4.57 for Y = 99%, at the worst DRV corner of the last sign-off run, and hold_8t confirms it at that supply over the same samples.
     - ``make mc`` and the section "Retention voltage under mismatch" of ``doc/study.md``, which names its runs.
   * - R34
     - ``study/variant_netlist.tcl`` rewrites only ``w=``, so a ``length 0.15`` variant fails its own size check on every device.
     - moderate
     - The rewrite sets ``l=`` of every device to the variant's length as well.
     - The pytest cases ``test_length_variant_netlist``, which checks ``l=0.15u`` on the six devices of sram8t that take the length and the drawn 0.18 um on the two pull-ups, which have a length of their own, and ``test_length_variant_passes_lvs``, which draws both bitcells at a length of 0.15 um and passes them through DRC and LVS, in ``make test``.
   * - R35
     - A one-row slice leaves out the coupling of a row's RWL to the RWL of its mirrored partner, about a quarter of its wiring in the 8x8, so a driver sized on such a slice can rise too slowly in the array, which is extracted with C alone.
     - serious
     - The row slice rowpair64 is a mirrored pair of 64-cell rows with both rows' drivers. wordline_64 runs on row 0 while the drivers of row 1 hold its lines low. The drivers are sized from the gate and wiring load per cell, with the plan's 18.9 fF of RWL wiring in the 8x8 for the RWL, and the wiring of the slice is compared once with that estimate.
     - pattern_row64 and wl_rise_64 on the R+C extracted rowpair64 at the five corners of the pattern row in ``signoff run signoff/array64.toml``. In the CI run of commit 9bcc778 the slowest far-end rise was 0.453 ns at ss_cold against 1.0 ns, and no bit was read wrong. The extracted RWL0 carries 138.0 fF of wiring, 36.5 fF of it to RWL1, against the 151.0 fF of the estimate, and WL0 218.6 fF against 217.0 fF, as the driver note of ``doc/cells.md`` tables. The comparison with the same lines in the C extraction of array64x64 is not built yet and waits for that cell.
   * - R37
     - The locked pending list held ``sram:faults:*``, so any caught fault, bitline_open among them, could come back to the project's list, and the run would still end SIGNOFF OPEN with exit 0. One row cannot be struck from a wildcard, so the fix of R7 does not reach it.
     - moderate
     - The lock names the three faults that survive and each new fault of the next release by name. Wildcards stand only for parts not built yet, the rows of the 10T cell, the 64x64 slices and the sky130A cells and faults, and give way to names as each part lands. Our ``signoff/pending`` holds no row that the locked list does not allow.
     - The sign-off's lock check, which compares the project with the locked list and passes in every whole sign-off run of ``.ci/run``.
   * - R39
     - The plan's budget for the sky130A sign-off lies below its own critical path, and a 64x64 array in ``signoff/sram.toml`` would add its DRC and LVS to every fault copy.
     - moderate
     - The slices and the 64x64 array have a configuration of their own, ``signoff/array64.toml``, which ``.ci/run`` runs after the sram sign-off, so the faults of ``signoff/sram.toml`` never check them. Each step's time on 2 cores goes into the budget table of ``doc/benches.md``.
     - The step times that ``.ci/run`` prints. The array64 step took 746 s on 2 cores in the CI run of commit 9bcc778, over the plan's 8 minutes before array64x64 is added, as the budget section of ``doc/benches.md`` says. The sky130A part is not built yet.

Faults
------

The faults planted so far are these.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Fault
     - What the patch does
     - What must fail
   * - poly_space
     - the pair primitive draws its two gates closer than Gat.b
     - drc
   * - q_qb_short
     - the 8T builder joins Q and QB on Metal1
     - lvs
   * - guard_ring
     - the tiler leaves out the guard ring and the VSS landings on it
     - the ring check, by its message
   * - tie_contact
     - the corner substrate tie at the origin of sram8t has no contact
     - the LU.b check, by its message
   * - well_tie_contact
     - the NWell tie on the top left corner of sram8t has no contact
     - the LU.b check, by its message
   * - tie_implant
     - the corner substrate tie at the right end of the core of sram8t has no pSD
     - the LU.b check, by its message
   * - pd_ratio_one_read
     - the 6T pull-down is as wide as the access device, a cell ratio of 1.0, in the sizes and the schematic
     - spec:read_snm_6t, and it survives as R8 expects
   * - pd_ratio_one_mc
     - the same patch
     - spec:read_snm_6t_mc, and it survives as R8 expects
   * - retention_supply_fixed
     - retention_8t steps BL, BLB, RBL and the grid but leaves the cell supply at the corner's supply
     - spec:supply_retention_drv
   * - retention_grid_fixed
     - retention_8t steps the cell supply and the bitlines but leaves the rotated grid at the corner's supply
     - ``make check-retention-grid`` with the word disagree, and it survives
   * - retention_step_order
     - retention_8t measures each level before it sets the supplies to it
     - ``make check-retention-grid`` with the word disagree
   * - bitline_open
     - the array builder places at row 3, column 4 a copy of sram8t whose BL access diffusion stops 20 nm short of the contact it shares with row 4
     - spec:pattern
   * - model_swapped_bitlines
     - the 6T bitcell model, the core of the 8T model, stores BLB instead of BL
     - ``make check-model`` on the committed words of ``tests/cases/model/right.csv``, by its message
   * - model_10t_swapped_nodes
     - the 10T model joins Q of its 6T core to its QB port and QB to its Q port
     - ``make check-model-sram10t``, by its message on the first write
   * - wl_driver_minimum
     - the word-line driver draws both output stages of each row at 0.30 um, two fingers of Act.a, in the layout and in the typed netlist of rowpair64
     - spec:wl_rise_64
   * - variant_sizes_dropped
     - the variant builder draws the layouts and writes the netlists without the SIZES overrides, so every variant is the drawn cell and passes LVS
     - ``make check-variant-twin``, by its message that pd060's hold SNM equals the drawn cell's

Without the ring, array8x8 still passes the kit's DRC and the sign-off's LVS, because every bitcell carries its own corner tie and LVS reads a tie as a wire. Only the ring check sees the missing ring. The thin sram8t has a single substrate tie, so with either substrate tie fault the LU.b check finds no working tie and names the broken one, and with the well_tie_contact fault it names the broken NWell tie.

Findings of the butterfly benches
---------------------------------

The plan has the rotated-axis grid span plus and minus the supply over sqrt(2) so that the forced node never leaves the rails. That holds in hold, where both curves end on the rails. In a read the low output sits above ground, so at the ends of the grid the forced node passes the rail by that level, and beyond each stable point the two curves part again into a sliver whose sign is that of the opposite lobe. Taken by sign alone, the slivers are lobes. At a cell ratio of 1.0 they gave 196.8 mV at fs_hot where the eye holds 146.5 mV, and the square search on the raw curves disagreed by 50 mV. At the drawn ratio of 1.5 the eye is larger than the slivers, so the figure did not change.

Both methods now take the lobes on either side of the crossing where the two curves change places at the metastable point, each up to the next crossing. ``benches/snm_rotated.inc`` does so in the control script and ``benches/snm_square.py`` in numpy. The pytest case ``test_sliver_beyond_a_stable_point_is_no_lobe`` holds a read-like pair whose sliver of 0.225 V lies on the side of a 9.1 mV lobe, and it fails on a split by sign.

Findings of the retention search
--------------------------------

R13 expects a rotated grid left at the corner's supply to read a large SNM at every step. Our lobes end at the crossings of the two curves, so the slivers that a grid past the rails adds do not count (see the findings of the butterfly benches above). With ``tests/faults/retention_grid_fixed.patch`` applied to a copy, the search read 179.92 mV at its 0.45 V step at tt against 179.98 mV from hold_8t, and the same drv of 139.1 mV. In ``signoff sim signoff/sram.toml retention_8t`` at all 11 corners on a patched copy of commit 89a8337 the fault moved drv by one halving step at tt_cold only, 134.4 mV against 132.8 mV, and the SNM by at most 0.1 mV. It is not an equivalent mutant, because the clean search and hold_8t agree to 0.01 nV on the same grid, but it only moves where the same lobes between the same crossings are sampled. Its effect stays under the 2 mV of the grid check, so the entry survives and stands on the pending list. The check does catch a search that measures each level before it sets the supplies, the fault retention_step_order, which read 204.00 mV against 179.98 mV.

A search that leaves the cell supply at 1.2 V finds no failing level down to 50 mV. It used to end its run with status 1, which the sign-off counts as a crash and not as a catch. A healthy cell always fails at 50 mV, since its square cannot exceed half the supply, so the search now prints that lowest step as ``drv``, an upper bound, and says so in its log. At every passing level it also reads the voltage at the cell's VDD pin, and it prints the reading of the drv step as ``drv_supply`` and its difference from the level as ``drv_supply_offset``. The own row supply_retention_drv holds that difference within 1 mV. In ``signoff sim signoff/sram.toml retention_8t --corner tt`` on a patched copy of commit 89a8337 the faulted search printed a drv of 50 mV with a drv_supply of 1.2 V, and the row failed at 1.15 V. On the clean bench the difference is 0 at all 11 corners.

At ss_cold the first search, in a sign-off run of the working tree on top of commit 7fcb93f, read a drv of 200 mV, with a hold SNM of 58 mV at 0.20 V and a monostable cell at every level below. hold_8t at 0.175 V at ss_cold (``signoff sim signoff/sram.toml hold_8t --corner ss_cold --at vdd=0.175``) read a QB of 5 mV with Q forced to 0, where the inverter should give nearly the supply. Below 0.25 V at -40 C the cell currents fall under ngspice's default gmin and abstol of 1e-12, and the sweep settles where gmin holds it. We reran the ss_cold deck of that search in a scratch folder outside the repository with both set to 1e-18, and the hold SNM fell smoothly, 58.3 mV at 0.20 V, 31.0 mV at 0.15 V and 4.7 mV at 0.10 V, and the drv at ss_cold is 148.4 mV. retention_8t now sets both. The other ten corners gave the same drv either way. hold_8t at 0.45 V reads the same SNM as the tightened search at ss_cold and fs_cold, 182.11 mV and 149.36 mV, so the defaults hold there.
