// Behavioural model of the 8T bitcell sram8t, a 6T core with a read port on RWL and RBL.
module sram8t (BL, BLB, WL, RWL, RBL, Q, QB, VDD, VSS);
    input BL, BLB, WL, RWL;
    inout RBL;
    output Q, QB;
    inout VDD, VSS;

    sram6t core (.BL(BL), .BLB(BLB), .WL(WL), .Q(Q), .QB(QB), .VDD(VDD), .VSS(VSS));

    // Leave RBL undriven instead of driving it high, so that the cells sharing it resolve to the
    // precharge of the array and not to x (R28)
    assign RBL = RWL & QB ? 1'b0 : 1'bz;
endmodule
