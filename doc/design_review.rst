Design review findings
======================

This table lists the findings R1 to R12 of "Design review of the nest-cells plan", each with its failing case, the severity the review gives it, our fix or the reason for none, and the test or run that covers it. A cover marked not built yet names the part that is missing and what will cover the finding once that part is built.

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
     - Not built yet. The Verilog model and ``make check-model`` are missing. When built, ``make check-model`` in ``.ci/run`` and a unit test that a missing or short word file fails.
   * - R2
     - A deck with its own supply or ``.temp`` can measure hold_8t at 1.2 V under the 0.45 V row retention_snm, and a deck with CACE tokens does not parse.
     - serious
     - The testbench takes its supply only from ``{vdd}`` and holds no ``.temp``, ``.lib``, ``.param vdd`` or CACE token, and make fails on a deck that holds one. CACE gets a thin template per bench that includes the built deck. Every deck echoes its supply.
     - Not built yet. The benches, the deck lint and the CACE templates are missing. When built, the deck lint in ``make views`` with a test deck for each forbidden line, and the echoed supply of the retention_snm runs compared with 0.45 V.
   * - R3
     - Mirrored rows share one Metal1 rail per row pair, so the array splits into four VDD islands, and a rail on the bitline-pad edge is cut.
     - serious
     - The tiler draws vertical Metal4 VDD and VSS straps with a via stack onto every rail and puts the supply pins on them. The bitline-pad edge takes no Metal1 rail.
     - Not built yet. The tiler, the straps and array8x8 are missing. When built, the LVS of array8x8 with one VDD and one VSS port, and the pattern row.
   * - R4
     - Datasheets at every corner put ``make`` at 8 to 10 minutes against its budget and repeat the sign-off's simulations.
     - moderate
     - CI runs ``make views``, which stops before the datasheets. ``make test`` runs CACE on one bench at tt, and a fault build remakes only the patched cell.
     - The wall time of each step, which ``.ci/run`` prints. The datasheets and the CACE run at tt are not built yet, so the times do not include them.
   * - R5
     - A nodeset cannot change between DC sweeps, so the second side of write_8t starts in the state it writes, and leakage_8t has the same trap.
     - moderate
     - Each deck holds two instances of the cell with their own sources and nodesets. It prints each start state and fails if one is wrong.
     - Not built yet. The benches are missing. When built, the write_margin and standby_leakage rows at every corner, and a test deck with a reversed nodeset that must fail.
   * - R6
     - With no start state and the same word in every row, the checkerboard becomes column stripes and an opened bitline contact escapes.
     - serious
     - Every cell starts at Q = 1 by an initial condition that the bench checks, and the checkerboard alternates 0x55 and 0xAA from row to row.
     - Not built yet. The pattern bench and array8x8 are missing. When built, the bitline_open fault, which must fail spec:pattern.
   * - R7
     - A met row can return to the project's pending list while it still stands on the locked list, so the run ends SIGNOFF OPEN and CI passes.
     - serious
     - A row first met on main is deleted from the locked list as well, and so is a fault once caught, so neither can return.
     - The lock check of the sign-off, and the pending list that ``.ci/run`` prints.
   * - R8
     - At a cell ratio of 1.0 the estimate gives about 147 mV against 120 mV and a Monte Carlo mean minus 3 sigma of 70 to 85 mV against 40 mV, so pd_ratio_one fails neither read SNM row.
     - moderate
     - None to the design, which is never weakened to catch a fault. The kit's own bitcell uses a cell ratio of 1.0. An entry that survives stays on the pending list as ``sram:faults:pd_ratio_one`` with its measured figures.
     - Not built yet. pd_ratio_one is not planted, and the read_6t bench is missing. When built, its two fault entries and the 1.0 point of the cell-ratio study give the measured figures.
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
     - Not built yet. The pattern bench and array8x8 are missing. When built, a timed pattern run recorded in the array's landing note, together with the step times that ``.ci/run`` prints.
   * - R12
     - A full tie strap on each rail brings the 8T to 8.0 to 8.6 um2 against the 8 um2 stretch limit.
     - moderate
     - Each bitcell carries no full-length strap. Its substrate ties sit on the two bottom corners and its NWell ties on the two top corners, each drawn by tapstrap at its shortest length and shared by the four cells that meet there. A tie butted against the source contacts was not possible, because pSD.j keeps pSD 0.30 um from the pull-down gates, which sit 0.22 um from those contacts.
     - The sign-off's DRC of the lone cells, and the area_8t row on the figure sram8t.area_um2. The row is still missed, and ``doc/cells.md`` gives the figure and the rules that set it.

Faults
------

The faults planted so far are poly_space, which must fail drc, and q_qb_short, which must fail lvs. We add bitline_open, guard_ring and pd_ratio_one with the array and the benches that they test.
