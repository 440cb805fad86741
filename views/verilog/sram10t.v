// Behavioural model of the Schmitt-trigger 10T bitcell sram10t, which a word line writes and reads as sram6t.
module sram10t (BL, BLB, WL, Q, QB, VDD, VSS);
    input BL, BLB, WL;
    output Q, QB;
    inout VDD, VSS;

    // The feedback devices widen the cell's hold margin but change no logic state, so the 6T model stands
    // for the core
    sram6t core (.BL(BL), .BLB(BLB), .WL(WL), .Q(Q), .QB(QB), .VDD(VDD), .VSS(VSS));
endmodule
