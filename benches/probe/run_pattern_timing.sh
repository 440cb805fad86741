#!/bin/bash
set -euo pipefail
cd "$(dirname "$0")/../.."
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
run=build/probe/pattern_timing
mkdir -p "$run"
signoff extract signoff/sram.toml array8x8
cp build/extracted/array8x8.spice benches/probe/pattern_timing.spice "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run"
cd "$run"
/usr/bin/time -f "wall time %e s" ngspice -b pattern_timing.spice > run.log 2>&1
grep -aE "^(wall time|Circuit Equations|Accepted timepoints|Rejected timepoints|(Total|Transient) iterations =|word|wrong bits)" run.log
