// ----------------------------------------------------------------------------
// rx_gearbox.sv    4:8 receive gearbox with bit-slip word aligner
// ----------------------------------------------------------------------------

module rx_gearbox (
    input  logic       rx_clk2,
    input  logic       rst_n,
    input  logic [3:0] q,
    input  logic [2:0] slip,
    output logic       word_valid,
    output logic [7:0] word
);

    logic [2:0]  slip_meta;
    logic [2:0]  slip_sync;
    logic [11:0] history;
    logic        phase;
    logic [15:0] window;

    // slip is set from the word-clock domain and held while training reads
    // the aligned words, so a two-stage copy is enough
    always_ff @(posedge rx_clk2 or negedge rst_n) begin
        if (!rst_n) begin
            slip_meta <= 3'd0;
            slip_sync <= 3'd0;
            history   <= 12'd0;
            phase     <= 1'b0;
        end else begin
            slip_meta <= slip;
            slip_sync <= slip_meta;
            history   <= {q, history[11:4]};
            phase     <= ~phase;
        end
    end

    // window in time order, earliest bit lowest; each slip step takes the
    // word one bit earlier
    assign window     = {q, history};
    assign word       = 8'(window >> (4'd8 - {1'b0, slip_sync}));
    assign word_valid = phase;

endmodule
