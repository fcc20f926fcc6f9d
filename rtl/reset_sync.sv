// ----------------------------------------------------------------------------
// reset_sync.sv    reset release synchronised to one clock
// ----------------------------------------------------------------------------

module reset_sync (
    input  logic clk,
    input  logic async_rst_n,
    output logic rst_n
);

    logic stage;

    always_ff @(posedge clk or negedge async_rst_n) begin
        if (!async_rst_n) begin
            stage <= 1'b0;
            rst_n <= 1'b0;
        end else begin
            stage <= 1'b1;
            rst_n <= stage;
        end
    end

endmodule
