* sram8t, extracted by Magic
.subckt sram8t BL BLB WL RWL RBL Q QB VDD VSS
X0 QB WL BLB VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
