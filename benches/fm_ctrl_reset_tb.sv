`timescale 1ns / 1ps

module fm_ctrl_reset_tb;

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

    // power-down values of {pdb, pdx, gc, gs}
    localparam logic [9:0] ASLEEP = {1'b0, 1'b1, 4'b1111, 4'b1111};

    int cases;
    int unknown_outputs;
    int wrong_outputs;

    function automatic string output_name(input int index);
        if (index == 9)
            return "pdb";
        else if (index == 8)
            return "pdx";
        else if (index >= 4)
            return $sformatf("gc[%0d]", index - 4);
        else
            return $sformatf("gs[%0d]", index);
    endfunction

    task automatic check(input string label);
        logic [9:0] seen;
        seen = {pdb, pdx, gc, gs};
        cases++;
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            if ($isunknown(seen[bit_index])) begin
                unknown_outputs++;
                $display("unknown %s with trim %s: %b", output_name(bit_index), label, seen[bit_index]);
            end else if (seen[bit_index] !== ASLEEP[bit_index]) begin
                wrong_outputs++;
                $display("wrong %s with trim %s: %b, expected %b",
                         output_name(bit_index), label, seen[bit_index], ASLEEP[bit_index]);
            end
        end
    endtask

    initial begin
        cases = 0;
        unknown_outputs = 0;
        wrong_outputs = 0;

        pd = 1'b1;
        trim = 5'bxxxxx;
        #10;
        check("x");

        trim = 5'bzzzzz;
        #10;
        check("z");

        $display("cases = %0d", cases);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("wrong_outputs = %0d", wrong_outputs);
        $finish;
    end

endmodule
