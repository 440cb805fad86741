* RAW BUTTERFLY CURVES
* Needs the variable cell_supply and, in the circuit, the sources vsweep_q and vsweep_qb
* with the resistors rplain_q and rplain_qb. Writes butterfly_q.txt and butterfly_qb.txt,
* each with the sweep up and then the sweep down under a header line of its own.
* Sweep both ways, because a half with hysteresis follows a different branch on each way.
set wr_singlescale
set wr_vecnames
alter rplain_q = 1e-3
dc vsweep_q 0 $cell_supply 1m
wrdata butterfly_q.txt v(q) v(qb)
dc vsweep_q $cell_supply 0 -1m
set appendwrite
wrdata butterfly_q.txt v(q) v(qb)
unset appendwrite
alter rplain_q = 1e15
alter rplain_qb = 1e-3
dc vsweep_qb 0 $cell_supply 1m
wrdata butterfly_qb.txt v(q) v(qb)
dc vsweep_qb $cell_supply 0 -1m
set appendwrite
wrdata butterfly_qb.txt v(q) v(qb)
unset appendwrite
alter rplain_qb = 1e15
