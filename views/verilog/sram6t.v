// Behavioural model of the 6T bitcell sram6t.
module sram6t (BL, BLB, WL, Q, QB, VDD, VSS);
    input BL, BLB, WL;
    output Q, QB;
    inout VDD, VSS;

    reg state;

    // Make the state unknown when both bitlines are low or a line is unknown, because the
    // transistor cell may then settle either way
    always @(WL or BL or BLB)
        if (WL !== 1'b0)
            case ({BL, BLB})
                2'b11: ;
                2'b10, 2'b01: state = WL === 1'b1 ? BL : 1'bx;
                default: state = 1'bx;
            endcase

    assign Q = state;
    assign QB = ~state;
endmodule
