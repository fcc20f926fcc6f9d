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
    logic [7:0]  offset;
    logic [11:0] history;
    logic        phase;
    // bit 0 is the oldest bit, which no slip step reaches
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] window;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [7:0]  tap [8];

    // slip is set from the word-clock domain and held while training reads
    // the aligned words, so a two-stage copy is enough. The second stage
    // holds it decoded, which keeps q one AND-OR gate from the FIFO memory,
    // because the demux leaves q only 150 ps before the edge.
    always_ff @(posedge rx_clk2 or negedge rst_n) begin
        if (!rst_n) begin
            slip_meta <= 3'd0;
            offset    <= 8'd1;
            history   <= 12'd0;
            phase     <= 1'b0;
        end else begin
            slip_meta <= slip;
            offset    <= 8'd1 << slip_meta;
            history   <= {q, history[11:4]};
            phase     <= ~phase;
        end
    end

    // window in time order, earliest bit lowest; each slip step takes the
    // word one bit earlier
    assign window     = {q, history};
    assign word_valid = phase;

    // one continuous AND-OR term a slip step, which Icarus evaluates far
    // faster than a bit loop in a process
    for (genvar step = 0; step < 8; step++) begin : slip_taps
        assign tap[step] = {8{offset[step]}} & window[8 - step +: 8];
    end

    assign word = tap[0] | tap[1] | tap[2] | tap[3] | tap[4] | tap[5] | tap[6] | tap[7];

endmodule
