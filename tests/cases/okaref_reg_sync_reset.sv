// ----------------------------------------------------------------------------
// okaref_reg_sync_reset.sv: register with a synchronous reset, reset test case
// ----------------------------------------------------------------------------
module okaref_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] code_in,
    output logic [9:0] code
);

    always_ff @(posedge clk) begin
        if (!rst_n) code <= '0;
        else        code <= code_in;
    end

endmodule
