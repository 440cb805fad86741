# Benches

Each measurement has one xschem testbench under `xschem/tb/`, with its control script shown on the sheet. `make views` netlists it into `build/benches/NAME.spice`, a plain ngspice deck that the sign-off runs on the R+C extracted cell at every corner. The deck instantiates the cell by name and takes every level from `{vdd}`. The sign-off supplies the models, the temperature and the supply, and drops the deck's copy of the cell.

## Butterfly benches

| Bench | Cell | Stimulus | Figures |
|---|---|---|---|
| hold_8t | sram8t | WL and RWL at 0, BL, BLB and RBL at VDD | supply, snm, snm_square, method_delta |
| read_6t | sram6t | WL, BL and BLB at VDD | supply, snm, snm_square, method_delta |
| read_8t | sram8t | RWL, RBL, BL and BLB at VDD, WL at 0 | supply, snm |
| hold_10t | sram10t | WL at 0, BL and BLB at VDD | supply, snm, hysteresis_left, hysteresis_right, hysteresis, snm_square, method_delta |
| read_10t | sram10t | WL, BL and BLB at VDD | supply, snm, snm_square, method_delta |

Every deck first takes an operating point and prints the voltage at the cell's VDD pin as `supply`. The butterfly steps then run on that supply, so the same code serves 1.2 V and the 0.45 V runs of retention_snm.

### Rotated-axis SNM

`benches/snm_rotated.inc` is the first method, after Seevinck. The sheet carries two behavioural sources, one that drives a node to V(QB) + sqrt(2) u and one that drives a node to V(Q) - sqrt(2) u, each joined to its storage node through a resistor that the script sets to 1 mOhm or 1e15 Ohm. Two DC sweeps of u over 401 points from -V/sqrt(2) to V/sqrt(2) trace the two inverters of the intact extracted cell on one grid. The difference of the two curves along the rotated v axis is taken point by point.

The lobes are the runs of positive and of negative difference on either side of the crossing where the difference falls through zero, which is the metastable point, each up to the next crossing. The side of the largest square in a lobe is the greatest difference in it over sqrt(2), and `snm` is the smaller side. Past the stable points the curves of a read part again into slivers with the sign of the other lobe, and those are not part of the eye (see the findings of the butterfly benches in the design review). A monostable cell has no such crossing and gives an SNM of 0.

### Square search on the raw curves

`benches/butterfly_raw.inc` forces Q from 0 to the supply and back to 0 in 1 mV steps through a second pair of sources and resistors, and then QB in the same way. It writes the two sweeps of Q to `butterfly_q.txt` and those of QB to `butterfly_qb.txt` in the run folder, each sweep under a header line of its own. After each run of hold_8t, read_6t, hold_10t and read_10t the sign-off calls `benches/snm_square.py`, which shares no code with the first method. It reads the four branches, checks that each is monotonic, and searches for the largest axis-aligned square in each lobe of the eye. Its candidate corners are every raw point of both curves and 20001 diagonals x - y = c across the span that both curves cover. It prints `snm_square` and `method_delta`, the absolute difference from the `snm` that the deck printed.

Each lobe is bounded by the branches that the cell follows while it holds that state.

| Lobe | Q-forced branch | QB-forced branch |
|---|---|---|
| Q high | swept down, from the supply | swept up, from 0 |
| Q low | swept up, from 0 | swept down, from the supply |

In a cell without hysteresis the two branches of a node coincide and the choice changes nothing. Each half of sram10t is a Schmitt trigger, which keeps its output past the trip point of the other way. The branches in the table are then the ones that trip late, so they give each lobe its larger size, and a lobe may exceed half the supply.

In its pair of branches the Q-high lobe is the last run of diagonals on which the QB-forced curve lies to the upper right of the Q-forced one, and it must end where Q exceeds QB. The Q-low lobe is the first run of the other sign, and it must start where QB exceeds Q. A sliver beyond a stable point therefore counts for neither lobe.

The script exits with status 1, and prints no figure, on a missing, short or garbled points file, a file that does not hold one sweep up and one sweep down, a curve that rises by more than 1 mV, a sweep down that lies more than 1 mV above the sweep up, a missing lobe, or a run log without `snm`.

We ran `signoff run signoff/sram.toml --only spec` on the working tree on top of commit 4f1b80d with the sweep from 0 alone and with the sweep both ways. The squares of hold_8t and read_6t moved by at most 2.3 uV at any corner or sample, and every other 6T and 8T row gave the same figure. The one-way sweep read the 10T's least hold square as 416.2 mV at sf_cold. Both ways it reads 543.4 mV there, as the rotated-axis method does.

| Row | Worst, sweep from 0 | Worst, sweep both ways |
|---|---|---|
| snm_methods_hold | 0.047 mV at ss_cold | 0.047 mV at ss_cold |
| snm_methods_read | 0.053 mV at fs_cold | 0.053 mV at fs_cold |
| snm_methods_hold_10t | 146.1 mV at ss_cold, missed | 0.16 mV at ff_hot |
| snm_methods_read_10t | 0.14 mV at ss_cold | 0.14 mV at ss_cold |

### Hysteresis

hold_10t also measures the hysteresis of each half. It forces Q through the plain sweep source from 0 to the supply and back down in 1 mV steps, and `benches/trip_point.inc` interpolates the input at which the output QB crosses half the supply on each way. The up trip less the down trip is `hysteresis_right`, the right half's gap. Forcing QB gives `hysteresis_left` in the same way, and `hysteresis` is the smaller. A half whose output never crosses half the supply ends the run with status 1. The row hysteresis_10t holds the reason for the cell, and the fault st_feedback_removed, which takes both feedback devices out, must fail it.

## Write, retention and leakage benches

| Bench | Cell | Stimulus | Figures |
|---|---|---|---|
| write_8t | two sram8t | each word line swept from 0 to VDD by DC, one cell with BL at 0 and one with BLB at 0 | supply, start_q_write_zero, start_q_write_one, margin_write_zero, margin_write_one, margin, trip |
| retention_8t | sram8t | VDD, BL, BLB and RBL stepped down together, WL and RWL at 0 | supply, snm_450mv, drv, drv_supply, drv_supply_offset |
| rbl_8t | 128 sram8t | two read bitlines of 64 cells, RWL of row 0 of each rising at 0 | supply, discharge, droop |
| leakage_8t | two sram8t | hold, each cell on its own VDD, BL, BLB, RBL, WL and RWL sources | supply, start_q_zero, start_q_one, standby_zero, standby_one, standby, standby_vdd, standby_bl, standby_blb, standby_rbl |
| write_10t | two sram10t | as write_8t | supply, start_q_write_zero, start_q_write_one, margin_write_zero, margin_write_one, margin, trip |
| retention_10t | sram10t | VDD, BL and BLB stepped down together, WL at 0 | supply, snm_450mv, drv, drv_supply, drv_supply_offset |
| leakage_10t | two sram10t | hold, each cell on its own VDD, BL, BLB and WL sources | supply, start_q_zero, start_q_one, standby_zero, standby_one, standby, standby_vdd, standby_bl, standby_blb |

The 10T decks are the 8T's without the read port, with the same start-state checks and search.

### Write margin

write_8t holds two instances of the cell, because a nodeset cannot change between two DC sweeps. xwrite_zero starts at Q = 1 by its nodeset and is written with BL at 0 and BLB at VDD. xwrite_one starts at Q = 0 and is written with BL at VDD and BLB at 0. Each word line is swept from 0 to VDD in steps of VDD/1200 while the other stays at 0. The sweep ends at the control variable `wordline_top`, which the deck sets to the cell supply, and the study's deck write_8t_overdrive differs only in setting it to 1.5 V. The deck prints Q of each cell at WL = 0 and ends the run with status 1 if a cell does not start on the intended side of VDD/2.

`benches/write_trip.inc` finds the trip of one side. It takes the difference of the written cell's storage nodes, ordered to start positive, and interpolates the word-line voltage where it first falls through zero. A cell that has not flipped by VDD ends the run with status 1, so it prints no margin. The margin of each side is VDD minus its trip. `margin` is the smaller and `trip` the larger.

### Retention voltage

retention_8t carries the same forcing sources as hold_8t and calls the same `benches/snm_rotated.inc` at every level, with the level as the cell supply. The grid of each step is plus and minus that level over sqrt(2), and VDD, BL, BLB and RBL are all set to it by `alter`. The search starts at the corner's supply and steps down by 50 mV until the hold SNM falls below 30 mV. It then halves the interval between the last passing and the first failing level five times, to 1.6 mV. A monostable cell gives an SNM of 0, which is a failing level. `drv` is the lowest passing level. At the 0.45 V level the deck prints that step's SNM as `snm_450mv`.

At each passing level the deck reads the net `vdd`, on which the VDD pin of xdut sits, from the second DC sweep of that step, which is the current plot when the include returns. It prints the reading of the step that `drv` reports as `drv_supply`, and the reading less `drv` as `drv_supply_offset`, which the row supply_retention_drv holds within 1 mV. The deck reads the pin at the step itself because the search may end on a later failing level, whose plot is then current, and the operating point before the search sees only the corner's supply.

The square of a cell without hysteresis cannot exceed half the supply, so a healthy 6T or 8T always fails at 50 mV. The halves of the 10T have hysteresis and its square can exceed half the supply, so for it the 50 mV step is no bound by argument. In the sign-off run of the tree that became commit cab09bb its search found a failing level at all 11 corners. A search that still passes there has no failing level, so the deck says so in its log and prints the 50 mV step as `drv`, an upper bound. A bench that leaves the cell supply at the corner's supply ends this way, and supply_retention_drv then fails on the offset, where a voided run would count as a crash. The loop runs at most 30 levels, and the deck ends with status 1 if it runs out before the fifth halving. A cell below 30 mV at the corner's supply also ends the run with status 1 and prints no drv.

In the signoff sim of retention_8t on commit 89a8337 at all 11 corners, `drv_supply` equals `drv` at every corner and `drv_supply_offset` is 0. With `tests/faults/retention_supply_fixed.patch` applied to a copy of that commit, the signoff sim at tt printed a `drv` of 50 mV, a `drv_supply` of 1.2 V and an offset of 1.15 V, and supply_retention_drv failed.

The deck sets gmin and abstol to 1e-18 before its first operating point. Below 0.25 V at -40 C the currents of the cell fall under the defaults of 1e-12, and with them the ss_cold sweeps settled on a point that gmin held, with QB at 5 mV while Q was forced to 0 at a supply of 0.175 V. That reads as a monostable cell, and the search gave a drv of 200 mV at ss_cold where the tightened deck gives 148 mV. At ss_cold the tightened sweeps still need ngspice's transient fallback for some operating points, which the sign-off notes. hold_8t keeps the defaults, which hold at 0.45 V and above.

### Standby leakage

leakage_8t holds one cell storing 0 and one storing 1, each by its own nodeset and on its own six sources. After the operating point the deck checks both stored states, as write_8t does. For each cell it sums the current drawn from VDD, BL, BLB and RBL, which are all at VDD. `standby` is the larger of the two sums, and `standby_vdd`, `standby_bl`, `standby_blb` and `standby_rbl` are the parts of that cell. The word lines are at 0, and their gate current is not counted. The stretch row leakage_85c runs the same deck at 85 C.

### Read bitline

rbl_8t hangs 64 cells on each of two read bitlines, which have no source and start at VDD by `.ic`. On the discharge bitline row 0 holds 0 and the other 63 rows hold 1. On the droop bitline row 0 holds 1 and the other 63 hold 0, so their lower read devices are on and only the off upper devices hold the bitline. Every Q and QB has its own net with its own `.ic`. The transient runs without uic, because with R+C extraction the bitline's other pieces are `RBL__*` nets inside the cells, which `.ic` reaches only then. RWL of row 0 of both columns rises from 0 to VDD in 50 ps at t = 0, and the run lasts 8 ns with a 5 ps step on KLU.

The deck checks that both bitlines start within 10 mV of the supply and that every cell starts and ends in its intended state, and ends the run with status 1 otherwise. `discharge` and `droop` are the drops of the two bitlines from t = 0 to 8 ns. `xschem/tb/rbl_8t.tcl` types out the sheet, and `make views` fails when a fresh run of the script differs from the committed sheet.

The rising RWL couples into the droop bitline through the upper read device, and its charge flows into the internal read node of the selected cell, which holds 1. Over 8 ns the 63 other cells leak about 0.05 mV at tt. The coupling is larger, so `droop` is negative at most corners, which means the bitline ends above VDD. We keep the definition from t = 0 and report the sign.

### Tests of the start states

`tests/test_start_states.py` in `make test` runs eight decks under `tests/cases/benches/` through `signoff sim` on the extracted cell at tt. They are copies of the built write_8t, leakage_8t, write_10t and leakage_10t decks with one change to the nodeset: both cells of a write deck reversed, only its write-1 cell reversed, and each cell of a leakage deck reversed in turn. Each run must fail with the sentence of the start check that it breaks, and each deck must differ from the built one in its `.nodeset` line alone, so the cases follow the sheets.

### Retention grid check

`make check-retention-grid`, which `make test` runs, takes retention_8t and hold_8t at 0.45 V at tt through `signoff sim`. `checks/retention_grid.py` reads both outputs and fails if `snm_450mv` and hold_8t's `snm` lie more than 2 mV apart, or if either run printed no such figure.

## Pattern bench

pattern_8x8 runs the write-then-read pattern on the R+C extracted array8x8. `benches/pattern.tcl` describes the pattern once, and `xschem/tb/pattern_8x8.tcl` types out the sheet from it and from the pin boxes of `xschem/array8x8.sym`. `make views` fails when a fresh run of the script differs from the committed sheet.

| Bench | Cell | Stimulus | Figures |
|---|---|---|---|
| pattern_8x8 | array8x8 | 3 words written into the 8 rows and read back, 48 cycles of 10 ns | supply, points, reads, errors, read_margin, read_delay |

### Periphery

The array sees only kit transistors at 0.13 um, and sources drive nothing but their inputs.

| Part | Devices | Drives |
|---|---|---|
| word-line driver | inverter, NMOS 1.0 um, PMOS 2.0 um | each WL and each RWL |
| write driver | inverter, NMOS 1.0 um, PMOS 2.0 um | each BL and each BLB, held at VDD outside a write |
| precharge | PMOS 1.0 um, gate from one source | each RBL, off only in the read windows |
| sense inverter | NMOS 0.3 um, PMOS 0.6 um | reads each RBL |
| switching point | a sense inverter with its input on its output | the level `sense_threshold` |

### Sequence

Every cell starts at Q = 1 by an `.ic` on its labelled Q net, without uic, and the deck ends the run with status 1 if any of the 64 does not start above half the supply. The words are all zeros, all ones and a checkerboard of 0x55 on even rows and 0xAA on odd rows. Each word is written into rows 0 to 7 and then read from rows 0 to 7, so every cell is written from 1 to 0 and from 0 to 1. In array8x8 the cells that share a bitline contact are neighbours across a row edge, and the checkerboard gives them opposite bits.

A cycle opens at 1 ns and closes at 6 ns. In a write the word line rises and the write driver pulls one bitline low together at the opening, and both return together at the closing. In a read the precharge turns off and RWL rises together at the opening, and both return at the closing. The strobe is at 5.5 ns. Every source edge takes 100 ps and starts on one of these two instants, so a cycle adds four breakpoints, however many lines move in it.

After the run the deck prints `supply` and `points`, the accepted time points, and writes the RBL, sense and RWL waveforms and the switching point to `pattern_waves.txt`. It echoes one `pattern_read` line for each read, with the word, the row, the start of the cycle, the strobe and the word written.

### Read check

The sign-off then calls `benches/pattern_reads.py`, which reads those lines and waveforms. At each strobe a sense output below half the supply reads 1. The script prints the following figures and writes `pattern_words.csv`, one line per read with the word, the row, and the written and read values as two hex digits, for the Verilog model's check.

| Figure | Meaning |
|---|---|
| reads | the read cycles, 24 |
| errors | bits read wrong over all reads, 192 bits |
| read_margin | the smallest distance, in V, of a sampled RBL from the switching point, signed so that a wrong side is negative |
| read_delay | the slowest time, in s, from RWL rising through half the supply to the sense output rising through it, over the reads of 0 that came out right |

The script exits with status 1, and prints no figure, on a missing run log or waveform file, a garbled or short line, a missing column, no supply, no read line, a strobe outside the waveforms, an RWL that does not rise before its strobe, or a read of 0 whose sense output was high before RWL rose. The pytest cases of `tests/test_pattern_reads.py` write small two-column runs at test time. They hold a sense output 1 mV either side of half the supply, a wrong bit, the smallest margin and the slowest delay in both orders, and each of the failures above.

### 10T model

`views/verilog/sram10t.v` takes the 6T model as its core, since the feedback devices of the 10T change no logic state. The 10T is in no array, so the pattern's words never reach its model. `make check-model` therefore also runs `make check-model-sram10t`, in which `benches/sram10t_steps.v` steps one cell through 16 writes, holds and reads, including both bitlines low and an unknown or floating word line or bitline. It fails where Q or QB differs from the state that the rules of sram6t give. The pytest cases of `tests/test_model.py` run it on the clean model, which must pass, and on a copy with the sign-off's fault model_10t_swapped_nodes, a model that drives a fixed state, and a missing and a garbled model file, which must each fail.

### Run time

The cost of the run is set by the source breakpoints and by the factorisation of the RC network. The step is capped at one cycle, since without a cap ngspice takes the smaller of the print step and a fiftieth of the run. KLU factorises the 3495 equations of the array and its periphery in about 14 ms, which no step setting changes, so the lever is the count of points.

The table gives each lever at ss_cold on one core. The first three rows are the runs of the timing probe on the layouts of commit 3ba3065, as the issue "Pattern test of the 8x8 array, the opened-bitline fault and the retention search repair" records them. The probe drove the array's lines from plain sources with 50 ps edges. The last row is this bench, run by hand with `rusage` on the ss_cold deck that `signoff sim signoff/sram.toml pattern_8x8 --corner ss_cold` left on commit 4458296, beside the sign-off runs of other work on the same machine.

| Setting | Accepted points | Analysis (s) |
|---|---|---|
| probe, step capped at 50 ps | 11071 | 570 to 626 |
| probe, step capped at one cycle | 3046 | 165 |
| probe, the same with 100 ps edges | 2716 | 144 |
| this bench, edges on two instants a cycle, precharge edges only in reads | 1516 | 111 |

The bench's run took 5754 Newton iterations, and factorisation took 83 s of its 111 s. It is under the 2 minutes of the plan's budget, with little to spare. `make bench-pattern` repeats the run through `signoff sim` and prints its wall time and points. On commit 26a9105, with a load average of 7 on the 8 cores, it printed a wall time of 119.6 s for 1516 points, which includes the few seconds of the extraction that `signoff sim` does first.

We use 100 ps edges for every source. The probe's 50 ps edges cost more points, and the drivers of kit transistors shape the edges that the array sees in any case. Slower edges change the stimulus and not the accuracy of the run, so we compared the step control with the same stimulus and the step capped at 10 ps, a tenth of the edge time. We ran that ss_cold deck and a copy of it at ff_hot by hand with only the cap changed, each on one core.

| Corner | Step cap | Accepted points | Analysis (s) | Wrong bits | read_margin (mV) | read_delay (ps) |
|---|---|---|---|---|---|---|
| ss_cold | one cycle | 1516 | 111 | 0 | 332.80 | 253.8 |
| ss_cold | 10 ps | 48581 | 1992 | 0 | 334.04 | 249.4 |
| ff_hot | one cycle | 1476 | 132 | 0 | 298.20 | 163.9 |
| ff_hot | 10 ps | 48581 | 1968 | 0 | 298.37 | 160.1 |

Both settings read the same 24 words at both corners, and the read margins agree within 1.3 mV, inside the 5 mV that we ask of the step control. The runs at ff_hot shared the machine with three others, so their times are longer than the ss_cold run's.

The read margin and delay are figures that the sign-off does not simulate again, so we measured them once more apart from `benches/pattern_reads.py`. An awk script read the `pattern_waves.txt` of the ss_cold run and interpolated the crossings itself. It found RWL3 rising through 0.6 V at 431.1020 ns and sense4 at 431.3558 ns, a delay of 253.78 ps, and RBL4 at 0.9463 V against a switching point of 0.6135 V at the strobe of word 2, row 0, a margin of 332.8 mV, the figures that the script prints. As a hand check of the delay, one extracted cell draws 60.5 uA on RBL at tt (see the read bitline above), and RBL carries about 10 fF, eight cells of 0.96 fF with the precharge drain and the sense gate. It falls from 1.2 V to the switching point in about 100 ps, and the RWL edge and the sense inverter add some 50 to 80 ps, against the 185.9 ps that the tt run measures.

### CI budget

We ran `bash .ci/run` on fresh clones with an empty HOME, held to 2 of the machine's 8 cores by `taskset -c 0,1`, while other work loaded the rest of the machine. All five runs ended with exit 0, and the sram sign-off with SIGNOFF OPEN. The first, of commit 26a9105, ran the tall cells before the CACE comparison and the variant check existed. The second, of commit b367af2, ran the thin cells with every step of the plan. The third, of commit 079787c, ran with the variant datasheets built, beside a `make mc N=1000` on the other 6 cores. In it each pattern run took 98 to 117 s of wall time, 117 s at ss_cold, by the times of the run folders. The fourth, of commit 9bcc778, added the 10T's rows to the sign-off and the variant check, and the slices' sign-off, with the other 6 cores idle. The fifth, of commit 4834e6c, added column64 and bitline_64, and its array64 sign-off ended SIGNOFF PASS.

| Step | Plan's budget | 26a9105 | b367af2 | 079787c | 9bcc778 | 4834e6c |
|---|---|---|---|---|---|---|
| installs | 3 min | 12 s | 16 s | 14 s | 18 s | 21 s |
| `make views` | 3 min | 3 s | 3 s | 3 s | 7 s | 7 s |
| `make test`, with the CACE comparison | 6 min | 44 s | 75 s | 77 s | 139 s | 134 s |
| sign-off, checks and benches | 15 min | 581 s, of which spec 561 s | 650 s, of which spec 631 s | 508 s, of which spec 508 s | 558 s, of which spec 557 s | 649 s, of which spec 649 s |
| sign-off, faults | 13 min | 618 s | 585 s | 490 s | 468 s | 482 s |
| `make slices` and `signoff run signoff/array64.toml` | 8 min, with array64x64 | not built | not built | not built | 746 s, of which checks 53 s, spec 341 s and faults 404 s | 872 s, of which spec 448 s and faults 423 s |
| `make check-model` | 1 min | 0 s | 0 s | 0 s | 0 s | 0 s |
| `make check-variant` | 3 min | not built | 82 s | 69 s | 78 s | 86 s |
| `make study-short` | 5 min | 138 s | 115 s | 121 s | 127 s | 132 s |
| all | 60 min | 1381 s | 1507 s | 1282 s | 2141 s | 2383 s |

The sign-off's spec phase holds the five pattern runs beside the other benches on the second core. Its fault phase holds the five pattern runs of bitline_open one after another, about 9 minutes, while the other faults share the second core. The second run took 25 minutes, the third 21, the fourth 36 and the fifth 40, against the 60 of the plan.

In the run of commit 9bcc778 `signoff run signoff/array64.toml` took 746 s and ended SIGNOFF OPEN, with pattern_column64 alone open on the pending list. DRC, LVS and the R+C extraction of rowpair64 took 53 s, the five wordline_64 runs of the spec phase 341 s and the fault wl_driver_minimum 404 s, its rebuild, checks and five runs. `make slices` found its outputs built by the layout checks of `make test`. The step alone is 4.4 minutes over the plan's 8 minutes before array64x64 adds its DRC, LVS, C extraction and own checks, so the table of the next release must be recomputed with it. The wordline_64 runs are the cost, about 2300 points each, and the levers are the counts of time points, the coarse points of the open windows first.

With column64 and bitline_64 added, `signoff run signoff/array64.toml` on commit fc0a5ea took 367 s of wall time on 6 of the machine's cores (`taskset -c 2-7`) and ended SIGNOFF PASS. The sign-off reported 9 s for DRC, 4 s for LVS and 35 s for the extraction of both slices, 194 s for the spec phase and 173 s for the fault, partly side by side. The five bitline_64 runs of about 730 points each add about 7.5 minutes of one core to the step, 96.7 s at ss_cold, beside about 9 minutes for the five wordline_64 runs. On the 2 cores of CI that is some 4 more minutes on a step that was already 4.4 minutes over its line. In the CI run of commit 4834e6c on 2 cores the step took 872 s, of which the spec phase took 448 s and the fault 423 s, so it stands 6.5 minutes over the plan's 8 minutes before array64x64 is added, and the 50 ps points of the read edges are the first lever to measure.

## Word-line bench

wordline_64 runs a trimmed pattern on one row of the R+C extracted rowpair64 through the row's own drivers. `benches/wordline_64.tcl` types the deck `benches/wordline_64.spice` with the cycle of `benches/pattern.tcl`, and `make slices` fails when a fresh run of the script differs from the committed deck, then lints the copy under `build/benches/`.

| Bench | Cell | Stimulus | Figures |
|---|---|---|---|
| wordline_64 | rowpair64 | 4 words written into row 0 and read back, 8 cycles of 10 ns | supply, points, rise, errors |

### Periphery and sequence

Row 0 is driven through WS0 and RS0, and the sources hold WS1 and RS1 at 0, so the drivers of row 1 hold its WL and RWL low while row 0 runs. Each column has the pattern bench's kit-transistor periphery, a write-driver inverter on BL and on BLB, a precharge PMOS on RBL and a sense inverter, with the same sizes and the same switching-point copy. Sources feed only the supply and the inputs of the drivers and the periphery.

Every one of the 128 cells starts at Q = 1 by an `.ic` without uic, and the deck ends with status 1 if any does not start above half the supply. The words are all zeros, all ones, the checkerboard with 1 in even columns and its complement. Each is written in one cycle and read in the next, so every cell of row 0 is written from 1 to 0 and from 0 to 1, and every bitline toggles between the last two words. A cycle opens at 1 ns and closes at 6 ns, with the strobe at 5.5 ns, as in the pattern bench.

### Figures

| Figure | Meaning |
|---|---|
| supply | V(vdd) at the cell's VDD pin at time 0 |
| points | accepted time points |
| rise | the slowest 10 to 90% rise over the four WL edges of the writes and the four RWL edges of the reads, at the far end of each line |
| errors | bits read wrong over the four reads, 256 bits, with a sense output below half the supply read as 1 |

The measures behind them print each edge's rise, as word_line_rise1 to read_word_line_rise4, and each sampled sense output, as sense_CYCLE_COLUMN, which no row reads. Each rise is a measure that starts at the opening of its own cycle, since the edges of one line couple bumps of up to 0.14 V into the other. The WS0 and RS0 sources carry a point every 50 ps for 1 ns after each rising edge, and every 100 ps from there until the line falls. Each point is a breakpoint, so the far ends are sampled finely, while the step stays capped at one cycle outside the open windows. The deck also integrates with Gear. The runs of wl_driver_minimum, whose word lines rise over 3 to 4 ns, needed both. With the trapezoidal rule and points for the first 2 ns only, its runs at tt, ss_cold and sf_cold stopped on a step too small at 23.4 to 24.1 ns, in the second write. With Gear, its runs at ss_cold and ff_hot stopped at 3.9 and 3.2 ns, in the first write, and a run that stops catches no fault. On the ss_cold run, a cap of 0.2 ns on every step, gmin of 1e-10, itl4 of 100 and reltol of 1e-4 each stopped within 3.9 to 4.7 ns, and rshunt of 1e12 at 23.8 ns, while the points every 100 ps ran to the end. ngspice restarts its integration at first order at each breakpoint, which is the likely reason.

### Results

The sign-off run of `signoff/array64.toml` in the CI run of commit 9bcc778 read no wrong bit at any of the five corners, and the supply row held 1.2 V at each. The rises are the slowest of each line's four edges, in ns. They lie within 0.035 ns of the one-row estimate in the driver note of doc/cells.md, and the worst, 0.45 ns at ss_cold, leaves more than half of the 1.0 ns of wl_rise_64.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| WL rise (ns) | 0.386 | 0.436 | 0.329 | 0.342 | 0.437 |
| RWL rise (ns) | 0.398 | 0.453 | 0.335 | 0.354 | 0.446 |
| rise (ns) | 0.398 | 0.453 | 0.335 | 0.354 | 0.446 |
| errors | 0 | 0 | 0 | 0 | 0 |
| points | 2338 | 2327 | 2322 | 2336 | 2339 |

The fault wl_driver_minimum, whose output stages are 0.30 um wide, fails wl_rise_64 at all five corners in the same run and still reads every bit right in the 5 ns window.

| Fault figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| rise (ns) | 3.68 | 4.24 | 3.43 | 3.13 | 4.31 |
| errors | 0 | 0 | 0 | 0 | 0 |

One run at ss_cold took 109.1 s of wall time on one core, for 2318 points, run by hand with `/usr/bin/time` on the ss_cold deck that `signoff run signoff/array64.toml` left. It is under the 2 minutes that the pattern bench keeps to.

## Bit-line bench

bitline_64 runs a trimmed pattern on the one column of the R+C extracted column64. `benches/bitline_64.tcl` types the deck `benches/bitline_64.spice` with the cycle of `benches/pattern.tcl`, and `make slices` fails when a fresh run of the script differs from the committed deck, then lints the copy under `build/benches/`.

| Bench | Cell | Stimulus | Figures |
|---|---|---|---|
| bitline_64 | column64 | 0 and 1 written into rows 0 and 63 and read back while rows 1 to 62 hold the other value, 8 cycles of 10 ns | supply, points, read_delay, near_read_delay, errors |

### Periphery

The column has no word-line drivers, so bench sources of `{vdd}` levels drive its 64 WL and 64 RWL ports, the inputs of this slice. The bit lines meet the periphery at row 0, so row 63 holds the far cell. Everything else is kit transistors at 0.13 um, and the other sources feed only the supply and the gates of the periphery.

| Part | Devices | Drives |
|---|---|---|
| write driver | inverter, NMOS 1.0 um, PMOS 2.0 um | BL0 and BLB0, held at VDD outside a write |
| set-up driver | NMOS 8.0 um to VSS, PMOS 16.0 um to VDD | BL0 low and BLB0 high, only in the write of rows 1 to 62 |
| precharge | PMOS 1.0 um | RBL0, off only in the read windows |
| sense inverter | NMOS 0.3 um, PMOS 0.6 um | reads RBL0 |
| switching point | a sense inverter with its input on its output | the level `sense_threshold` |

The write drivers, precharge and sense inverter have the sizes of the pattern bench.

### Sequence

Every one of the 64 cells starts at Q = 1 by an `.ic` without uic, and the deck ends with status 1 if any does not start above half the supply. A cycle opens at 1 ns and closes at 6 ns, with the strobe at 5.5 ns, as in the pattern bench.

| Cycle | Operation | Rows | Rows 1 to 62 hold |
|---|---|---|---|
| 0 | write 0 | 0 | 1 |
| 1 | read, 0 expected | 0 | 1 |
| 2 | write 0 | 63 | 1 |
| 3 | read, 0 expected | 63 | 1 |
| 4 | write 0 | 1 to 62 | turn to 0 |
| 5 | write 1 | 0 and 63 | 0 |
| 6 | read, 1 expected | 0 | 0 |
| 7 | read, 1 expected | 63 | 0 |

Rows 1 to 62 must turn once between the two halves, and eight cycles leave room for that write only if the writes of 1 into rows 0 and 63 share a cycle, with both word lines open. A read of 1 with the 62 cells at 0 is the case in which their read stacks leak RBL down, and a read of 0 with the 62 cells at 1 leaves the selected cell alone to discharge it.

The write of cycle 4 needs the set-up driver. With the write drivers alone, the 62 cells at Q = 1 pulled BLB0 down to 0.03 V through their access devices and held BL0 at 0.5 V at tt, and none of them turned. With the set-up driver beside them, BLB0 dips to 0.47 V and all 62 cells turn within 0.25 ns. It acts in cycle 4 alone, so the writes of rows 0 and 63 see the pattern bench's drivers.

### Figures

| Figure | Meaning |
|---|---|
| supply | V(vdd) at the cell's VDD pin at time 0 |
| points | accepted time points |
| read_delay | from RWL63 rising through half the supply to the sense output rising through it, in the read of 0 from row 63 |
| near_read_delay | the same for row 0 in cycle 1, which no row reads |
| errors | bits wrong over the four reads, with a sense output below half the supply read as 1, and cells of rows 1 to 62 on the wrong side of half the supply at any read's strobe, 252 bits in all |

The measures behind errors print each sampled sense output as sense_CYCLE and each held cell as held_CYCLE_ROW. A cell of rows 1 to 62 that loses its value counts, since the reads only test what the locked row describes while those cells hold the other value. pattern_column64 reads `errors` and supply_bitline_64, a row of our own in `signoff/array64.toml`, reads `supply` within 1 mV of 1.2 V. The RWL sources of the read rows carry a point every 50 ps for 1 ns after each rising edge, and every 0.5 ns from there until the line falls, with the pattern's `sampled` waveform that wordline_64 uses too. Each point is a breakpoint. With the step capped at one cycle alone, the runs took about 260 points and read_delay came out 458.0 ps at ss_cold, while a copy of that deck with every step capped at 10 ps took 8101 points and measured 547.3 ps. With the points every 50 ps it measures 543.8 ps, 0.7% under, and with points every 20 ps 544.0 ps. All of these runs read no wrong bit. No run stopped on a small step, so the deck keeps the trapezoidal rule.

### Results

The sign-off run of `signoff/array64.toml` on commit fc0a5ea read no wrong bit at any of the five corners, and the supply row held 1.2 V at each.

| Figure | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 |
| read_delay (ps) | 422.1 | 543.8 | 366.9 | 439.8 | 434.6 |
| near_read_delay (ps) | 421.5 | 543.2 | 366.4 | 439.2 | 434.0 |
| points | 726 | 728 | 728 | 727 | 730 |

The far cell reads within 0.6 ps of the near one. RBL0 is 73 um of Metal2, and its resistance adds nothing that the sense inverter sees beside the charge of the line. As a hand check of the delay, one extracted cell draws 60.5 uA on RBL at tt (see the read bitline above), and RBL0 carries 17.8 fF of wiring and the drains of 64 read stacks, each 0.066 um2 by 0.74 um. With some 0.25 fF of junction and overlap for each drain, the line holds about 35 fF and falls from 1.2 V to the switching point of about 0.62 V in some 335 ps. The second half of the RWL edge and the sense inverter add the rest. The delay is 2.3 times the 185.9 ps of the 8x8 at tt, for 8 times the cells on the line, and it spreads over the corners as the 8x8's does, 1.48 times from ff_hot to ss_cold against 1.55 there.

One run at ss_cold took 96.7 s of wall time on one core, for 728 points, run by hand with `/usr/bin/time` on the ss_cold deck that `signoff run signoff/array64.toml` left on commit fc0a5ea, while `make test` ran on four other cores. The points after the read edges cost more than half of it, since the same deck without them took 39.6 s.

## Deck lint

`checks/deck_lint.py` runs on every built deck in `make views`, which fails on the first deck that breaks a rule and names its line. A deck holds no `.temp`, no `.lib`, no `.param` that sets vdd, no `option temp` in its control script and no CACE token. Every level of an independent voltage source is 0 or an expression of `{vdd}`. The lint does not read the files that a deck includes.

Rows of our own in `signoff/bitcells.toml` and `signoff/array.toml`, which the sign-off and the variant configurations share, hold each bench's `supply` within 1 mV of the corner's 1.2 V, and hold_8t's within 1 mV of 0.45 V in the retention_snm runs. A deck that runs on a supply of its own fails them.

## CACE templates

CACE 2.13.0 makes the datasheet of each cell from `cace/CELL.yaml`, which carries every row of the specification for that cell, from `signoff/sram.limits.toml` and `signoff/bitcells.toml`, with its limit, its corners and its other conditions. CACE takes its testbenches only as xschem sheets, so each bench has a thin template under `cace/templates/` that holds no circuit of its own. Its first block loads the section `CACE{corner}` of the kit's cornerMOSlv.lib, sets `.temp CACE{temperature}` and `.param vdd=CACE{vdd}`, and includes the extracted cell and `build/cace/benches/BENCH.spice`. Its second block sets one thread and ten printed digits, as the sign-off's start-up file does, sources `build/cace/benches/BENCH.control` with its output into `run.log`, and calls `cace/figures.py`.

`make views` splits each built deck into those two files with `cace/split_deck.py`. The first is the deck without its control block and without any definition of a library cell, since the deck carries xschem's copy of the schematic and ngspice keeps the first definition that it reads. The second is the control block, as a script that starts with `*ng_script` so that ngspice runs it on the circuit already loaded. The deck's printed lines then land in `run.log` of the run folder as they land in the sign-off's log.

`cace/figures.py` runs the bench's post script, taken from `signoff/sram.toml` and the files it includes, from the project's root with `SIGNOFF_DIR` set to the run folder, as the sign-off does. It then writes the figures that the template names, in that order, into the `.data` file from which CACE reads them. A figure that is missing, garbled or printed twice with different values, or a post script that fails, leaves no `.data` file, and the template ends ngspice with status 1.

- ngspice drops an `option` command from a sourced script. retention_8t tightens gmin and abstol with one, and without it the search read 200 mV at ss_cold under CACE where the sign-off reads 148.4 mV. `cace/split_deck.py` moves an `option` command that comes before the script's first command onto the circuit as a `.option` card, which acts the same there, and refuses one that comes later.
- The templates load only cornerMOSlv.lib, since every device of the cells and benches is a low-voltage MOS device. The sign-off loads the kit's other libraries as well. We reran the sign-off's deck of the first mismatch sample of read_6t at tt without them, and the SNM was the same to ten digits.
- `make` copies `build/extracted/CELL.spice` of `signoff extract` into CACE's rcx folder after the layout is built, so `cace -s rcx` simulates the sign-off's netlist and extracts none of its own for the rows.

No template token carries a default, and no default condition of a datasheet holds a value, so a misnamed condition leaves its token in the netlist and the run fails. `checks/cace_lint.py`, which `make views` runs, fails on a defaulted token, on a condition that a parameter leaves out or sets without its template using it, on a default condition with a value, and on a parameter whose columns differ from the figures that its template writes.

A row that holds at every corner takes two parameters, because a product of conditions cannot give the 11 corners. The one ending in `_room` runs tt at 27 C, and the one ending in `_cold_hot` runs tt, ss, ff, sf and fs at -40 and 125 C. The pattern row and its supply row take three, for tt at 27 C, ss and sf at -40 C, and ff and fs at 125 C. Each spec entry names its row of the specification as its display.

- read_snm_6t_mc runs the 40 seeds of the sign-off under the section mos_tt_mismatch, collated into one set. `cace/scripts/three_sigma.py` gives the mean minus and plus three sigma with the sample sigma, and both are held to 40 mV, as the sign-off holds both. Each sample is the sign-off's, and the sixth, for one, reads 230.67 mV in both.
- area_8t is measured by CACE's magic_area on the drawn cell `build/mag/sram8t.mag`. Read back from the GDS, Magic's box of sram8t is 3.800 by 3.305 um, since Magic derives layers from the GDS, against 3.775 by 3.240 um for the drawn shapes that the sign-off measures. sram8t's datasheet therefore names the drawn cell and keeps the GDS that CACE writes from it under `build/cace/layout/`.
- sram10t's datasheet carries the 10T rows of `signoff/bitcells.toml` in the same way. Its hold_10t template writes the hysteresis of each Schmitt-trigger half and the smaller of the two beside the SNM, read_10t takes the seeds of read_6t, and area_10t is measured as area_8t is. sram10t has no `[[cell]]` entry, so `cace/datasheet.py` takes the cell of an area row from the cells of the library, as the sign-off does.

Every bench runs under CACE, so no row takes the plain-ngspice fallback.

### CACE comparison

`make check-cace-hold`, which `make test` runs, runs the parameter hold_8t_450mv_cold_hot under CACE and hold_8t at ff_hot and 0.45 V through `signoff sim`. `checks/cace_hold.py` takes the CACE run whose conditions are those of ff_hot at 0.45 V, reads its SNM from the `.data` file by the columns of the datasheet, and fails if it lies more than 1 mV from the sign-off's. It also follows the includes of the netlist that CACE ran and fails unless sram8t is defined once, in the extracted netlist, and no CACE token is left. A fast, hot corner at a low supply reads far from tt at 1.2 V, so a token that fell back to its default would show.

`make datasheets` runs `signoff run signoff/sram.toml --only spec` on the same tree, then CACE on each cell on 3 cores. `cace/datasheet.py` first checks that the datasheet carries every row of the cell with the same limits. It then pairs every point that a row names with the CACE run at its conditions and the sign-off's figure there, and fails unless every figure agrees within a millionth, every row is met or missed in both, and no run lies at a point that the row does not name. The sign-off's verdict is its figures against its own limits, so a limit written with the wrong sense in a CACE datasheet shows. A datasheet is written only where all of this holds.

A variant's datasheet comes from `make variant ... DATASHEET=1`. `study/variant.py` copies each cell's datasheet into `build/variants/NAME/cace/` with every path under `build/` moved to the same place in the variant's folder, copies the variant's R+C netlist in as CACE's rcx netlist after the GDS, and runs CACE on it. `cace/datasheet.py` then compares CACE's figures with the variant's own `signoff sim` runs, gathered with the area from the build's report in `build/variants/NAME/values.csv`, by the same rules as above.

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

These are the cells with the 0.15 um pull-up at 0.13 um. Section "Pull-up sizing" of `doc/cells.md` sets the worst figures of the cells with the 0.20 by 0.18 um pull-up beside them. The 40 mismatch samples of read_6t at tt have a mean of 227.7 mV and a sigma of 10.6 mV. The read port of sram8t does not load the storage nodes, so read_8t gives the hold figure to within 0.1 mV.

The plan's schematic estimate gave a hold SNM near 450 mV at 1.2 V and near 145 mV at 0.45 V, and a read SNM of about 175 mV at fs, 125 C. The extracted cells read 479.1 mV at tt and 416.4 mV at ff_hot in hold, 146.5 mV at 0.45 V and fs_hot, and 173.0 mV in a read at fs_hot. The hold figure at ff_hot lies 34 mV under the estimate. The same bench on the schematic netlist (`signoff sim signoff/sram.toml hold_8t --schematic --corner tt`) reads 479.2 mV at 1.2 V and 180.0 mV at 0.45 V, within 0.1 mV of the extracted cell, so the wiring does not account for it. The estimate did not name the corner of its hold figure, and at tt the cell lies 29 mV above it. We take the low figure at ff_hot to come from the lower thresholds and gain of fast devices at 125 C, which narrow the lobes, but we have not run a sweep that isolates it.

### Pattern results

The figures below come from `signoff run signoff/sram.toml` on commit 45f550b, which ran the pattern at its five corners.

| Corner | errors | read_margin (mV) | read_delay (ps) | Accepted points |
|---|---|---|---|---|
| tt | 0 | 325.0 | 185.9 | 1522 |
| ss_cold | 0 | 332.8 | 253.8 | 1516 |
| ff_hot | 0 | 298.2 | 163.9 | 1476 |
| sf_cold | 0 | 293.9 | 208.2 | 1516 |
| fs_hot | 0 | 349.0 | 185.6 | 1492 |

The pattern row is met at all five corners, and the supply row of the deck read 1.2 V at each.

The same run on the thin cells, `signoff run signoff/sram.toml` on commit e1c03fc with the LEF views rewritten from them, met the row again.

| Corner | errors | read_margin (mV) | read_delay (ps) | Accepted points |
|---|---|---|---|---|
| tt | 0 | 617.7 | 173.2 | 1516 |
| ss_cold | 0 | 612.3 | 169.9 | 1531 |
| ff_hot | 0 | 611.4 | 96.4 | 1516 |
| sf_cold | 0 | 646.9 | 165.1 | 1527 |
| fs_hot | 0 | 588.0 | 170.0 | 1516 |

On the thin array a held-high RBL ends above the supply at the strobe, at 1.297 V or more at tt, as the rising RWL couples into it, so the margin of a read of 1 exceeds the supply less the switching point. On the tall array it had fallen to about 0.94 V. The smallest margins now come from reads of 0. We have not traced the cause of the fall in the tall layout, which is no longer built. The smallest read margin is 293.9 mV at sf_cold, on a read of 1. There a slow NMOS and a fast PMOS raise the switching point of the sense inverter to 0.651 V, against 0.619 V at tt, nearer the held-high RBL. Every margin lies above 100 mV. In the same run the fault bitline_open read 2 wrong bits at every corner, the cell of row 3, column 4 in the all-zeros word and in the checkerboard, and its start check passed.

### CACE results

In `make check-cace-hold` on commit 085e27b, CACE read a hold SNM of 167.98 mV at ff_hot and 0.45 V, and `signoff sim` read 167.98 mV at the same point. Both printed 0.16798007597 V, and the netlist that CACE ran defines sram8t once, in the extracted netlist.

`make datasheets` on commit 085e27b wrote the datasheets under `doc/datasheets/`. All 212 points of the 24 rows agree with the sign-off's run on the same tree to the last printed digit, and every row is met or missed in both. The run took 13.0 minutes on 3 cores on a machine that other runs shared, 6.5 for the sign-off's rows and 6.3 for CACE, of which the pattern's five runs took 3.4.

On the thin cells `make check-cace-hold`, in `make test` on commit d822e85, read 167.98 mV from both CACE and `signoff sim` at ff_hot and 0.45 V, 0.00 mV apart. `make datasheets` on commit 8c1b02e rewrote the three datasheets, and all 212 points of the 24 rows again agree with the sign-off's run on the same tree, with the same verdicts. It took 12.1 minutes on 3 cores, beside other work on the machine. `make variant NAME=pd060 SIZES="pulldown_width 0.60" VARIANT_JOBS=8 DATASHEET=1` on commit 92dfe76 wrote the datasheets of the variant, and all 202 points of its 22 rows agree with the variant's runs, with the same verdicts. On the thin sram8t CACE's magic_area tool measures the drawn cell at 11.537 um2, where the sign-off measures the GDS at 11.598 um2, because Magic's GDS writer grows the pSD of the edge ties 30 nm past the drawn box. The datasheet's area row therefore takes its figure from the GDS bounding box, measured with KLayout, and names that path.

`make datasheets CACE_JOBS=7` on commit dec202f wrote the four committed datasheets, sram10t's for the first time. All 381 points of the 43 rows agree with the sign-off's run on the same tree, with the same verdicts, 169 points of 19 rows for sram10t, and the run took 6.9 minutes on 7 cores. An earlier run with `CACE_JOBS=4` on the working tree on top of commit 7bb23fd gave the same agreement, with hold_snm_10t at 0.54342496694 V at sf_cold in both, and took 11.0 minutes on 4 cores, 4.7 for the sign-off's rows and 6.2 for CACE, of which sram10t took 0.9. CACE's magic_area measures the drawn sram10t at 13.826 um2, and the GDS that the sign-off measures at 13.898 um2.

### Write, retention, leakage and read-bitline results

The figures below come from `signoff run signoff/sram.toml` on the working tree on top of commit 7fcb93f, with the benches of the write, retention, leakage and read-bitline sections.

| Row | Figure | Limit | Worst | Corner |
|---|---|---|---|---|
| write_margin | write_8t.margin | at least 250 mV | 302.6 mV | sf_cold |
| retention_drv | retention_8t.drv | at most 450 mV | 214.1 mV | fs_cold |
| standby_leakage | leakage_8t.standby | at most 200 pA | 39.0 pA | tt, 27 C |
| leakage_85c (stretch) | leakage_8t.standby at 85 C | at most 200 pA | 355.8 pA, missed | tt, 85 C |
| rbl_discharge (stretch) | rbl_8t.discharge | at least 100 mV | 1199.8 mV | ff_hot |

Both sides of the write margin agree to 0.1 uV at every corner, 302.6 mV at sf_cold, because the extracted cell is mirror-symmetric and the DC sweep sees no capacitance. To see that the two sides are measured apart, we copied the tt deck of `signoff sim signoff/sram.toml write_8t --corner tt` into a scratch folder outside the repository and ran it with BLB of the write-1 cell at 0.1 V. margin_write_one fell to 279.6 mV and margin_write_zero stayed at 376.6 mV.

| Corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| drv (mV) | 139.1 | 132.8 | 154.7 | 148.4 | 156.3 | 118.8 | 151.6 | 143.8 | 170.3 | 214.1 | 209.4 |

As a second simulation of the drv, hold_8t at tt read 29.5 mV at 137.5 mV and 30.3 mV at 139.1 mV, and at fs_cold 29.9 mV at 212.5 mV and 30.7 mV at 214.1 mV (`signoff sim signoff/sram.toml hold_8t --corner tt --at vdd=...`), so both searches stop on the right level.

| Part of the leakage, cell storing 0 | 27 C | 85 C |
|---|---|---|
| standby_vdd | 27.6 pA | 193.9 pA |
| standby_bl | 5.6 pA | 80.7 pA |
| standby_blb | 0.24 pA | 0.42 pA |
| standby_rbl | 5.6 pA | 80.7 pA |
| standby | 39.0 pA | 355.8 pA |

The cell storing 0 leaks more at both temperatures, 39.0 pA against 29.9 pA at 27 C. Its BL and RBL parts are equal, because each is one off NMOS of 0.30 um with 1.2 V across it, the access device on the side of Q = 0 and the upper read device above the lower one, which QB = 1 turns on.

At tt the read bitline empties within the 8 ns, so `discharge` is the full 1.2 V at every corner and does not tell them apart. We compared the time to a 100 mV drop instead, in scratch decks outside the repository on the extracted sram8t of the tt run of `signoff sim signoff/sram.toml rbl_8t --corner tt` on the layouts of commit 7fcb93f, which this work leaves unchanged. One extracted cell holding 0, with RWL and RBL at VDD, draws 60.5 uA on RBL at tt. The capacitors on RBL and its `RBL__*` pieces in the extracted cell add up to 0.516 fF, 33.0 fF for 64 cells, and the drop would take 55 ps on them. An AC run of one extracted cell with RWL low puts 0.964 fF on RBL, 61.7 fF for 64 cells, because the drain junction and overlap of the upper read device sit in its model and not in a capacitor card. On that figure the drop takes 102 ps, or about 127 ps from t = 0 with the RWL edge. The tt deck, run by hand with extra measures, reaches 1.1 V at 146 ps, and its slope from 100 to 200 mV is 0.95 V/ns against 0.98 V/ns by hand. The capacitor sum alone is off by a factor of 1.9.

| Corner | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|
| droop (mV) | -4.44 | -4.84 | -0.85 | -6.09 | -3.81 | -4.70 | 12.42 | -4.98 | -3.03 | -4.77 | 3.26 |

## Test cases

`make test` runs three sets of tests and then our own layout checks, the retention grid check and the CACE comparison. The inputs that we write stay under `tests/cases/`, and the faults that the sign-off plants under `tests/faults/`.

- The tcltest cases give the primitives bad input, run the schematic size check on its own cases, compare the pitch of both cells with the sums in `doc/cells.md`, compare the tiler's tie-row count with hand counts and check where it puts the storage-node labels.
- The pytest cases run the three layout checks on geometry that `tests/cases/layout_cases.py` writes at test time, run the deck lint on the decks under `tests/cases/decks/`, run `benches/snm_square.py` on butterfly curves whose squares the tests work out by hand, run `benches/pattern_reads.py` on small pattern runs that the tests write, run `checks/retention_grid.py` on the outputs under `tests/cases/retention_grid/`, and run the study's trend and agreement checks on the cases under `tests/cases/trend/` and `tests/cases/agreement/`. They work out the 99% retention supply by hand, read each cell's confirmed supply from the summaries under `tests/cases/study_runs/`, one of them garbled, one without the 10T and one confirming the 10T twice, and check in a scratch repository that the study's own outputs do not mark a run's commit as changed while a source does. They run the model check on the words files under `tests/cases/model/` and check that the model reads back the pattern. They pick the worst corners of the sign-off rows from the files under `tests/cases/worst/`, the 10T's DRV among them, give `make variant` each kind of bad input, the 10T's size names and CELLS among them, run the variant's agreement and twin checks on the cases under `tests/cases/variant/`, and draw both bitcells at a gate length of 0.15 um and at a pull-up width of 0.155 um, an odd number of grid steps, and pass them through DRC and LVS. They hold the pick of the retention sizing to its bars with unequal figures in both orders, and feed it a variant that misses a binding row and missing, short or garbled result files under `tests/cases/retention_sizing/`. They plant the three layout faults that survived a random fault draw on the built GDS with `tests/cases/layout_faults/plant.py` and hold what DRC, LVS and our layout checks say on each, since each stays on the pending list as a `miss:layout:` row. They run `benches/snm_square.py` on hysteretic curves swept both ways, whose squares the tests work out by hand. They also run the write_8t and leakage_8t decks of `tests/cases/benches/`, each with a reversed start state, through `signoff sim`, and each must fail. For CACE they run `cace/split_deck.py` and `cace/figures.py` on the cases of `tests/cases/cace_views/`, `checks/cace_lint.py` on those of `tests/cases/cace_lint/`, `checks/cace_hold.py` on a CACE run under `tests/cases/cace_hold/` and `cace/datasheet.py` on one under `tests/cases/datasheet/`, each also changed at test time to break one rule.
- The layout checks run on every built layout. Each prints what it measured.
- `make check-retention-grid` runs retention_8t and hold_8t at 0.45 V at tt and fails if their SNMs lie more than 2 mV apart.
- `make check-cace-hold` runs CACE on hold_8t at ff_hot and a supply of 0.45 V, away from the default corner and supply, and `signoff sim` on the same point. It fails if the two SNMs lie more than 1 mV apart, or if the netlist that CACE ran holds any definition of sram8t but the extracted one.

## Variant example

The table below comes from `make variant NAME=pd060 SIZES="pulldown_width 0.60" VARIANT_JOBS=2` on commit 4f1b80d, whose cells have the 0.20 um pull-up at 0.18 um. Its drawn figures come from the whole sign-off run of the same commit in `build/signoff/sram/`. Each figure is the worst of its row's corners, in the row's own unit.

| Row | Unit | Limit | pd060 | Where | Drawn | Change | Verdict |
|---|---|---|---|---|---|---|---|
| hold_snm | mV | >= 300.00 | 398.96 | ff_hot | 410.09 | -11.14 | pass |
| read_snm_6t | mV | >= 120.00 | 176.77 | ff_hot | 157.89 | +18.88 | pass |
| read_snm_6t_mc | mV | >= 40.00 | 216.39 | tt, 3sigma of 40 samples | 186.45 | +29.94 | pass |
| write_margin | mV | >= 250.00 | 342.63 | sf_cold | 349.64 | -7.00 | pass |
| retention_drv | mV | <= 450.00 | 190.62 | fs_hot | 182.81 | +7.81 | pass |
| retention_snm | mV | >= 30.00 | 151.16 | fs_hot vdd=0.45 | 156.33 | -5.17 | pass |
| standby_leakage | pA | <= 200.00 | 51.75 | tt | 42.46 | +9.29 | pass |
| snm_methods_hold | mV | <= 5.00 | 0.05 | ss_cold | 0.05 | +0.00 | pass |
| snm_methods_read | mV | <= 5.00 | 0.06 | fs_cold | 0.05 | +0.00 | pass |
| pattern | bits | <= 0 | not run on a bitcell variant | | | | |
| area_8t (stretch) | um2 | <= 8.000 | 12.504 | bounding box | 11.886 | +0.618 | fail |
| rbl_discharge (stretch) | mV | >= 100.00 | 1199.87 | ff_hot | 1199.87 | +0.00 | pass |
| leakage_85c (stretch) | pA | <= 200.00 | 437.81 | tt temp=85 | 374.86 | +62.95 | fail |
| read_snm_8t (stretch) | mV | >= 300.00 | 398.75 | ff_hot | 409.87 | -11.12 | pass |

The wider pull-down widens both thin cells by 0.30 um, and both keep their height.

| Cell | Variant pitch (um) | Variant box area (um2) | Drawn pitch (um) | Drawn box area (um2) |
|---|---|---|---|---|
| sram6t | 4.71 x 1.14 | 10.382 | 4.41 x 1.14 | 9.764 |
| sram8t | 5.74 x 1.14 | 12.504 | 5.44 x 1.14 | 11.886 |

Our target is at most 5 minutes on 8 cores for both cells at every corner without the datasheet. The run of the table took 292 s on 2 cores, with 564 core-seconds in its 77 simulations, beside a run of `make mc` on 6 other cores. As a benchmark, not a timed test, the same command on commit 92dfe76 took 128 s of wall time on the 8 cores of an otherwise idle machine, with 604 core-seconds in its 77 simulations. The longest single run, retention_8t at ss_cold, took 84 s of it. The same command with `DATASHEET=1` took 219 s, of which CACE and the comparison took 7 s for sram6t (34 points of 4 rows) and 85 s for sram8t (168 points of 18 rows), and every point agreed with the variant's runs. With `ARRAY=1 DATASHEET=1` as well, under the name pd060_array, it took 387 s, the pattern read no wrong bit at its five corners, and the array's datasheet agreed at its 10 points of 2 rows.

The 10T takes its variants the same way. `make variant NAME=stpd060 SIZES="st_pulldown_width 0.60" CELLS=sram10t VARIANT_JOBS=2` on commit e55200f widened both stacked pull-downs of each half, ran the 55 simulations of the 10T's rows in 165 s on 2 cores, and compared them with the whole sign-off run of commit 911154c. The 6T's and the 8T's rows read "not run", since CELLS leaves those cells out.

| Row | Unit | Limit | stpd060 | Where | Drawn | Change | Verdict |
|---|---|---|---|---|---|---|---|
| hold_snm_10t | mV | >= 300.00 | 555.41 | sf_cold | 543.42 | +11.99 | pass |
| read_snm_10t | mV | >= 120.00 | 313.70 | ff_hot | 302.87 | +10.83 | pass |
| read_snm_mc_10t | mV | >= 40.00 | 319.66 | tt, 3sigma of 40 samples | 305.26 | +14.40 | pass |
| write_margin_10t | mV | >= 250.00 | 310.64 | sf_cold | 318.64 | -8.00 | pass |
| retention_drv_10t | mV | <= 450.00 | 176.56 | sf_hot | 187.50 | -10.94 | pass |
| retention_snm_10t | mV | >= 30.00 | 171.07 | sf_hot vdd=0.45 | 164.74 | +6.33 | pass |
| standby_leakage_10t | pA | <= 200.00 | 54.98 | tt | 41.09 | +13.89 | pass |
| snm_methods_hold_10t | mV | <= 5.00 | 0.19 | ff_hot | 0.16 | +0.03 | pass |
| snm_methods_read_10t | mV | <= 5.00 | 0.17 | fs_cold | 0.14 | +0.03 | pass |
| hysteresis_10t | mV | >= 50.00 | 101.71 | sf_hot | 111.73 | -10.02 | pass |
| leakage_85c_10t (stretch) | pA | <= 200.00 | 388.35 | tt temp=85 | 326.78 | +61.57 | fail |
| area_10t (stretch) | um2 | <= 8.000 | 14.615 | bounding box | 13.898 | +0.717 | fail |

The wider pull-downs hold the low node harder against the strong PMOS of sf_hot, so the DRV falls by 10.9 mV there, and the write margin loses 8 mV, which we take to come from the access device on the bitline at VDD, which must now lift the low node against a stronger stack. We did not probe the write to confirm it. The standby rises by a third, and the cell grows from 5.25 to 5.55 um wide at its 1.47 um height.

In CI, `make check-variant` runs the drawn sizes through the same command at tt without mismatch samples, after the sign-off, and holds every figure within 1 mV of the sign-off's at tt, or within 1% for leakage, for the rows of the specification and then for the rows of `signoff/bitcells.toml`, the 10T's among them. It fails when the sign-off's report is missing. The twin check beside it, `make check-variant-twin`, needs no report. It runs hold_8t at tt on the drawn sizes and on pd060 and fails when the two lie within 1 mV, which is how the fault variant_sizes_dropped is caught.
