// Behavioural model of array8x8, an 8x8 tiling of sram8t.
module array8x8 (WL0, WL1, WL2, WL3, WL4, WL5, WL6, WL7, RWL0, RWL1, RWL2, RWL3, RWL4, RWL5, RWL6, RWL7,
    BL0, BL1, BL2, BL3, BL4, BL5, BL6, BL7, BLB0, BLB1, BLB2, BLB3, BLB4, BLB5, BLB6, BLB7,
    RBL0, RBL1, RBL2, RBL3, RBL4, RBL5, RBL6, RBL7, VDD, VSS);
    input WL0, WL1, WL2, WL3, WL4, WL5, WL6, WL7;
    input RWL0, RWL1, RWL2, RWL3, RWL4, RWL5, RWL6, RWL7;
    input BL0, BL1, BL2, BL3, BL4, BL5, BL6, BL7;
    input BLB0, BLB1, BLB2, BLB3, BLB4, BLB5, BLB6, BLB7;
    inout RBL0, RBL1, RBL2, RBL3, RBL4, RBL5, RBL6, RBL7;
    inout VDD, VSS;

    // The pull-up of each RBL stands for its precharge
    tri1 RBL0, RBL1, RBL2, RBL3, RBL4, RBL5, RBL6, RBL7;

    sram8t xrow0column0 (.BL(BL0), .BLB(BLB0), .WL(WL0), .RWL(RWL0), .RBL(RBL0), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow0column1 (.BL(BL1), .BLB(BLB1), .WL(WL0), .RWL(RWL0), .RBL(RBL1), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow0column2 (.BL(BL2), .BLB(BLB2), .WL(WL0), .RWL(RWL0), .RBL(RBL2), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow0column3 (.BL(BL3), .BLB(BLB3), .WL(WL0), .RWL(RWL0), .RBL(RBL3), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow0column4 (.BL(BL4), .BLB(BLB4), .WL(WL0), .RWL(RWL0), .RBL(RBL4), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow0column5 (.BL(BL5), .BLB(BLB5), .WL(WL0), .RWL(RWL0), .RBL(RBL5), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow0column6 (.BL(BL6), .BLB(BLB6), .WL(WL0), .RWL(RWL0), .RBL(RBL6), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow0column7 (.BL(BL7), .BLB(BLB7), .WL(WL0), .RWL(RWL0), .RBL(RBL7), .Q(), .QB(), .VDD(VDD), .VSS(VSS));

    sram8t xrow1column0 (.BL(BL0), .BLB(BLB0), .WL(WL1), .RWL(RWL1), .RBL(RBL0), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow1column1 (.BL(BL1), .BLB(BLB1), .WL(WL1), .RWL(RWL1), .RBL(RBL1), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow1column2 (.BL(BL2), .BLB(BLB2), .WL(WL1), .RWL(RWL1), .RBL(RBL2), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow1column3 (.BL(BL3), .BLB(BLB3), .WL(WL1), .RWL(RWL1), .RBL(RBL3), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow1column4 (.BL(BL4), .BLB(BLB4), .WL(WL1), .RWL(RWL1), .RBL(RBL4), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow1column5 (.BL(BL5), .BLB(BLB5), .WL(WL1), .RWL(RWL1), .RBL(RBL5), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow1column6 (.BL(BL6), .BLB(BLB6), .WL(WL1), .RWL(RWL1), .RBL(RBL6), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow1column7 (.BL(BL7), .BLB(BLB7), .WL(WL1), .RWL(RWL1), .RBL(RBL7), .Q(), .QB(), .VDD(VDD), .VSS(VSS));

    sram8t xrow2column0 (.BL(BL0), .BLB(BLB0), .WL(WL2), .RWL(RWL2), .RBL(RBL0), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow2column1 (.BL(BL1), .BLB(BLB1), .WL(WL2), .RWL(RWL2), .RBL(RBL1), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow2column2 (.BL(BL2), .BLB(BLB2), .WL(WL2), .RWL(RWL2), .RBL(RBL2), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow2column3 (.BL(BL3), .BLB(BLB3), .WL(WL2), .RWL(RWL2), .RBL(RBL3), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow2column4 (.BL(BL4), .BLB(BLB4), .WL(WL2), .RWL(RWL2), .RBL(RBL4), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow2column5 (.BL(BL5), .BLB(BLB5), .WL(WL2), .RWL(RWL2), .RBL(RBL5), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow2column6 (.BL(BL6), .BLB(BLB6), .WL(WL2), .RWL(RWL2), .RBL(RBL6), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow2column7 (.BL(BL7), .BLB(BLB7), .WL(WL2), .RWL(RWL2), .RBL(RBL7), .Q(), .QB(), .VDD(VDD), .VSS(VSS));

    sram8t xrow3column0 (.BL(BL0), .BLB(BLB0), .WL(WL3), .RWL(RWL3), .RBL(RBL0), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow3column1 (.BL(BL1), .BLB(BLB1), .WL(WL3), .RWL(RWL3), .RBL(RBL1), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow3column2 (.BL(BL2), .BLB(BLB2), .WL(WL3), .RWL(RWL3), .RBL(RBL2), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow3column3 (.BL(BL3), .BLB(BLB3), .WL(WL3), .RWL(RWL3), .RBL(RBL3), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow3column4 (.BL(BL4), .BLB(BLB4), .WL(WL3), .RWL(RWL3), .RBL(RBL4), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow3column5 (.BL(BL5), .BLB(BLB5), .WL(WL3), .RWL(RWL3), .RBL(RBL5), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow3column6 (.BL(BL6), .BLB(BLB6), .WL(WL3), .RWL(RWL3), .RBL(RBL6), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow3column7 (.BL(BL7), .BLB(BLB7), .WL(WL3), .RWL(RWL3), .RBL(RBL7), .Q(), .QB(), .VDD(VDD), .VSS(VSS));

    sram8t xrow4column0 (.BL(BL0), .BLB(BLB0), .WL(WL4), .RWL(RWL4), .RBL(RBL0), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow4column1 (.BL(BL1), .BLB(BLB1), .WL(WL4), .RWL(RWL4), .RBL(RBL1), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow4column2 (.BL(BL2), .BLB(BLB2), .WL(WL4), .RWL(RWL4), .RBL(RBL2), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow4column3 (.BL(BL3), .BLB(BLB3), .WL(WL4), .RWL(RWL4), .RBL(RBL3), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow4column4 (.BL(BL4), .BLB(BLB4), .WL(WL4), .RWL(RWL4), .RBL(RBL4), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow4column5 (.BL(BL5), .BLB(BLB5), .WL(WL4), .RWL(RWL4), .RBL(RBL5), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow4column6 (.BL(BL6), .BLB(BLB6), .WL(WL4), .RWL(RWL4), .RBL(RBL6), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow4column7 (.BL(BL7), .BLB(BLB7), .WL(WL4), .RWL(RWL4), .RBL(RBL7), .Q(), .QB(), .VDD(VDD), .VSS(VSS));

    sram8t xrow5column0 (.BL(BL0), .BLB(BLB0), .WL(WL5), .RWL(RWL5), .RBL(RBL0), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow5column1 (.BL(BL1), .BLB(BLB1), .WL(WL5), .RWL(RWL5), .RBL(RBL1), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow5column2 (.BL(BL2), .BLB(BLB2), .WL(WL5), .RWL(RWL5), .RBL(RBL2), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow5column3 (.BL(BL3), .BLB(BLB3), .WL(WL5), .RWL(RWL5), .RBL(RBL3), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow5column4 (.BL(BL4), .BLB(BLB4), .WL(WL5), .RWL(RWL5), .RBL(RBL4), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow5column5 (.BL(BL5), .BLB(BLB5), .WL(WL5), .RWL(RWL5), .RBL(RBL5), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow5column6 (.BL(BL6), .BLB(BLB6), .WL(WL5), .RWL(RWL5), .RBL(RBL6), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow5column7 (.BL(BL7), .BLB(BLB7), .WL(WL5), .RWL(RWL5), .RBL(RBL7), .Q(), .QB(), .VDD(VDD), .VSS(VSS));

    sram8t xrow6column0 (.BL(BL0), .BLB(BLB0), .WL(WL6), .RWL(RWL6), .RBL(RBL0), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow6column1 (.BL(BL1), .BLB(BLB1), .WL(WL6), .RWL(RWL6), .RBL(RBL1), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow6column2 (.BL(BL2), .BLB(BLB2), .WL(WL6), .RWL(RWL6), .RBL(RBL2), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow6column3 (.BL(BL3), .BLB(BLB3), .WL(WL6), .RWL(RWL6), .RBL(RBL3), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow6column4 (.BL(BL4), .BLB(BLB4), .WL(WL6), .RWL(RWL6), .RBL(RBL4), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow6column5 (.BL(BL5), .BLB(BLB5), .WL(WL6), .RWL(RWL6), .RBL(RBL5), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow6column6 (.BL(BL6), .BLB(BLB6), .WL(WL6), .RWL(RWL6), .RBL(RBL6), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow6column7 (.BL(BL7), .BLB(BLB7), .WL(WL6), .RWL(RWL6), .RBL(RBL7), .Q(), .QB(), .VDD(VDD), .VSS(VSS));

    sram8t xrow7column0 (.BL(BL0), .BLB(BLB0), .WL(WL7), .RWL(RWL7), .RBL(RBL0), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow7column1 (.BL(BL1), .BLB(BLB1), .WL(WL7), .RWL(RWL7), .RBL(RBL1), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow7column2 (.BL(BL2), .BLB(BLB2), .WL(WL7), .RWL(RWL7), .RBL(RBL2), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow7column3 (.BL(BL3), .BLB(BLB3), .WL(WL7), .RWL(RWL7), .RBL(RBL3), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow7column4 (.BL(BL4), .BLB(BLB4), .WL(WL7), .RWL(RWL7), .RBL(RBL4), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow7column5 (.BL(BL5), .BLB(BLB5), .WL(WL7), .RWL(RWL7), .RBL(RBL5), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow7column6 (.BL(BL6), .BLB(BLB6), .WL(WL7), .RWL(RWL7), .RBL(RBL6), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
    sram8t xrow7column7 (.BL(BL7), .BLB(BLB7), .WL(WL7), .RWL(RWL7), .RBL(RBL7), .Q(), .QB(), .VDD(VDD), .VSS(VSS));
endmodule
