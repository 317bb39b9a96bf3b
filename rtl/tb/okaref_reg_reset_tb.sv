// ----------------------------------------------------------------------------
// okaref_reg_reset_tb.sv: outputs known after reset, no clock edge
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module okaref_reg_reset_tb;

    logic       clk;
    logic       rst_n;
    logic [9:0] code_in;
    logic [9:0] code;

    int unknown;
    int checks;
    int power_up;

    okaref_reg dut (.clk(clk), .rst_n(rst_n), .code_in(code_in), .code(code));

    task automatic count_unknown(input string when);
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            if (code[bit_index] !== 1'b0 && code[bit_index] !== 1'b1) begin
                unknown++;
                $display("unknown: code[%0d] = %b %s", bit_index, code[bit_index], when);
            end
        end
        checks++;
    endtask

    initial begin
        unknown = 0;
        checks  = 0;

        // Power-up: clock low, reset high, code lines and register unknown
        clk   = 1'b0;
        rst_n = 1'b1;
        #10;
        power_up = 0;
        for (int bit_index = 0; bit_index < 10; bit_index++)
            if (code[bit_index] !== 1'b0 && code[bit_index] !== 1'b1) power_up++;

        // Assert and release with the clock held low
        rst_n = 1'b0;
        #10 count_unknown("with reset asserted");
        code_in = 10'h2a5;
        #10 count_unknown("with reset asserted and the code lines driven");
        rst_n = 1'b1;
        #10 count_unknown("after release, before the first clock edge");

        $display("power_up_unknown = %0d", power_up);
        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
