// ----------------------------------------------------------------------------
// tx_gearbox.sv    8:4 transmit gearbox, word clock to clk2
// ----------------------------------------------------------------------------

module tx_gearbox (
    input  logic        clk,
    input  logic        clk_rst_n,
    input  logic        clk2,
    input  logic        clk2_rst_n,
    input  logic [63:0] word,
    output logic [31:0] nibble
);

    logic        word_toggle;
    logic        word_toggle_drive;
    logic        toggle_seen;
    logic        word_edge;
    logic [31:0] second;

    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n) word_toggle <= 1'b0;
        else            word_toggle <= ~word_toggle;
    end

    // A copy without reset drives the clk2 side. The kit's flop with
    // asynchronous reset has no larger drive, so timing repair could not
    // size up the start of this path, which the word clock tree's latency
    // leaves short.
    always_ff @(posedge clk)
        word_toggle_drive <= ~word_toggle;

    // At the clk2 edge that coincides with a clk edge, the clk2 copy of the
    // toggle has caught up with it. word is taken at that edge straight
    // from the word-clock domain, which saves half a word clock of latency.
    assign word_edge = word_toggle_drive == toggle_seen;

    always_ff @(posedge clk2 or negedge clk2_rst_n) begin
        if (!clk2_rst_n) begin
            toggle_seen <= 1'b0;
            nibble      <= '0;
            second      <= '0;
        end else begin
            toggle_seen <= word_toggle_drive;
            for (int pin = 0; pin < 8; pin++) begin
                if (word_edge) begin
                    nibble[4*pin +: 4] <= word[8*pin +: 4];
                    second[4*pin +: 4] <= word[8*pin + 4 +: 4];
                end else begin
                    nibble[4*pin +: 4] <= second[4*pin +: 4];
                end
            end
        end
    end

endmodule
