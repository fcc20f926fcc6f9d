// ----------------------------------------------------------------------------
// rx_gearbox.sv    4:8 receive gearbox of one pin
// ----------------------------------------------------------------------------

module rx_gearbox (
    input  logic       rx_clk2,
    input  logic       rst_n,
    input  logic [3:0] q,
    output logic       word_valid,
    output logic [7:0] word
);

    logic [3:0] earlier;
    logic       phase;

    always_ff @(posedge rx_clk2 or negedge rst_n) begin
        if (!rst_n) begin
            earlier <= 4'd0;
            phase   <= 1'b0;
        end else begin
            earlier <= q;
            phase   <= ~phase;
        end
    end

    // The word is left unaligned, and the FIFO applies the slip on its read
    // side. q then reaches the FIFO memory through the write enable alone,
    // because the demux holds it valid only 150 ps before the edge.
    assign word       = {q, earlier};
    assign word_valid = phase;

endmodule
