# Pin offsets of sram8t.sym from its origin, in the order that the generated sheets place their labels
set sram8t_pins {
    BL  -80 -60
    WL  -80 -20
    RWL -80  20
    Q   -80  60
    BLB  80 -60
    RBL  80 -20
    QB   80  20
    VDD   0 -100
    VSS   0  100
}
