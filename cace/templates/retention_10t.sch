v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {retention_10t under CACE: the kit's MOS corner, the temperature and the supply from the conditions,
then the extracted cell and the built deck less its own copy of the cell} -420 -260 0 0 0.3 0.3 {}
T {The deck's control script runs as it does in the sign-off, with its printed lines in run.log.
cace/figures.py runs the bench's post script, if it has one, and writes the figures into the .data file.} -420 40 0 0 0.3 0.3 {}
C {code_shown.sym} -420 -180 0 0 {name=CONDITIONS only_toplevel=true value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/ngspice/models/cornerMOSlv.lib CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.include CACE\{DUT_path\}
.include CACE\{root\}/build/cace/benches/retention_10t.spice
"}
C {code_shown.sym} -420 120 0 0 {name=FIGURES only_toplevel=true value="
.control
set num_threads=1
set numdgt=10
source CACE\{root\}/build/cace/benches/retention_10t.control > run.log
shell CACE\{root\}/.venv/bin/python CACE\{root\}/cace/figures.py retention_10t CACE\{filename\}_CACE\{N\}.data supply snm_450mv drv drv_supply drv_supply_offset
if $shellstatus ne 0
  quit 1
end
.endc
"}
