`timescale 1ns / 1ps

module fm_ctrl_tb;

    logic       pd;
    logic [4:0] trim;
    logic       pdb;
    logic       pdx;
    logic [3:0] gc;
    logic [3:0] gs;

    fm_ctrl dut (
        .pd  (pd),
        .trim(trim),
        .pdb (pdb),
        .pdx (pdx),
        .gc  (gc),
        .gs  (gs)
    );

    // expected {pdb, pdx, gc, gs}. a bank's bypass nfet conducts while its
    // gate is high, so the selected bank gets the inverted magnitude.
    function automatic logic [9:0] decode(input logic power_down, input logic [4:0] code);
        logic [3:0] magnitude;
        magnitude = code[3:0];
        if (power_down)
            return {1'b0, 1'b1, 4'b1111, 4'b1111};
        else if (code[4])
            return {1'b1, 1'b0, ~magnitude, 4'b1111};
        else
            return {1'b1, 1'b0, 4'b1111, ~magnitude};
    endfunction

    int vectors;
    int failures;
    logic [9:0] expected;
    logic [9:0] seen;

    initial begin
        vectors = 0;
        failures = 0;

        for (int combination = 0; combination < 64; combination++) begin
            {pd, trim} = combination[5:0];
            #10;
            expected = decode(pd, trim);
            seen = {pdb, pdx, gc, gs};
            vectors++;
            // case inequality, so an X or Z output is a failure too
            if (seen !== expected) begin
                failures++;
                $display("mismatch pd=%b trim=%b: pdb=%b pdx=%b gc=%b gs=%b, expected pdb=%b pdx=%b gc=%b gs=%b",
                         pd, trim, pdb, pdx, gc, gs,
                         expected[9], expected[8], expected[7:4], expected[3:0]);
            end
        end

        $display("vectors = %0d", vectors);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
