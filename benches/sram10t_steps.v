// Steps the sram10t model through writes, holds and reads, and fails on a step that leaves another state than sram6t's.
`timescale 1ns / 1ps
module sram10t_steps;
    reg wl = 1'b0;
    reg bl = 1'b1;
    reg blb = 1'b1;
    wire q, qb;
    supply1 vdd;
    supply0 vss;
    integer steps = 0;
    integer wrong = 0;

    sram10t xcell (.BL(bl), .BLB(blb), .WL(wl), .Q(q), .QB(qb), .VDD(vdd), .VSS(vss));

    // Each step returns the lines to hold with both bitlines precharged, as between the cycles of an array
    task step(input [8 * 40 - 1:0] name, input wl_value, input bl_value, input blb_value, input expected);
        begin
            #1 wl = wl_value; bl = bl_value; blb = blb_value;
            #1 steps = steps + 1;
            if (q !== expected || qb !== ~expected) begin
                $display("model check: sram10t step %0d, %0s, leaves Q at %b and QB at %b, where the rules of sram6t give %b and %b",
                         steps, name, q, qb, expected, ~expected);
                wrong = wrong + 1;
            end
            #1 wl = 1'b0; bl = 1'b1; blb = 1'b1;
        end
    endtask

    initial begin
        // WRITES AND HOLDS
        step("hold before any write", 1'b0, 1'b1, 1'b1, 1'bx);
        step("write 1", 1'b1, 1'b1, 1'b0, 1'b1);
        step("hold with BL low", 1'b0, 1'b0, 1'b1, 1'b1);
        step("read", 1'b1, 1'b1, 1'b1, 1'b1);
        step("write 0", 1'b1, 1'b0, 1'b1, 1'b0);
        step("hold with BLB low", 1'b0, 1'b1, 1'b0, 1'b0);
        step("read", 1'b1, 1'b1, 1'b1, 1'b0);
        step("write 1 over 0", 1'b1, 1'b1, 1'b0, 1'b1);

        // UNKNOWN LINES
        step("both bitlines low", 1'b1, 1'b0, 1'b0, 1'bx);
        step("write 0 over x", 1'b1, 1'b0, 1'b1, 1'b0);
        step("unknown word line, writing 1", 1'bx, 1'b1, 1'b0, 1'bx);
        step("write 1 over x", 1'b1, 1'b1, 1'b0, 1'b1);
        step("unknown word line, bitlines high", 1'bx, 1'b1, 1'b1, 1'b1);
        step("floating word line, writing 0", 1'bz, 1'b0, 1'b1, 1'bx);
        step("write 0", 1'b1, 1'b0, 1'b1, 1'b0);
        step("unknown BL", 1'b1, 1'bx, 1'b1, 1'bx);

        if (wrong != 0)
            $fatal(1, "model check: sram10t leaves a wrong state at %0d of %0d steps", wrong, steps);
        $display("model check: sram10t holds the state of the 6T model at all %0d steps", steps);
        $finish(0);
    end
endmodule
