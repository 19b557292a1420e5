// Reset test: with every input unknown, reset must leave every output known.

`timescale 1ns / 1ps

module ctrl_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [3:0] code = 4'bxxxx;
    logic       dec = 1'bx;
    logic       echo = 1'bx;
    logic [3:0] tap;
    logic [5:0] trim;
    logic [1:0] rng;
    logic [4:0] seg;
    logic       cal, hlu, hld, seln, selp, reg_en;

    armquant_ctrl dut (.*);

    always #250 clk = !clk;

    logic [24:0] outputs;
    assign outputs = {tap, trim, rng, seg, cal, hlu, hld, seln, selp, reg_en};

    int unknown;

    initial begin
        #100 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        unknown = 0;
        for (int i = 0; i < $bits(outputs); i++) begin
            if ($isunknown(outputs[i])) unknown++;
        end
        // The rail must be off in reset as well as known.
        if (reg_en !== 1'b0 || cal !== 1'b0 || seln !== 1'b0 || selp !== 1'b0) unknown++;
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
