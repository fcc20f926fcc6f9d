// ----------------------------------------------------------------------------
// prbs.sv    PRBS7 generator and self-synchronising checker
// ----------------------------------------------------------------------------

module prbs #(
    parameter logic [6:0] SEED = 7'h7F
) (
    input  logic        clk,
    input  logic        rst_n,
    output logic [7:0]  pattern,
    input  logic [7:0]  received,
    input  logic        locked,
    input  logic        count_enable,
    input  logic        clear,
    output logic        word_error,
    output logic [3:0]  error_bits
);

    // x^7 + x^6 + 1: each bit is the XOR of the bits seven and six before it.
    // History bit 0 is the oldest of the last seven bits. Unlocked, the
    // checker predicts each word from the received bits before it, which
    // cannot see a sample that has slipped by a whole bit. Locked, it runs
    // its own copy of the sequence from the bits received when the lock
    // began, so a slip shows as errors on about half the bits. Both use one
    // history, so the first word after a lock ends is predicted from the
    // checker's own copy.
    logic [6:0] sent_history;
    logic [6:0] local_history;
    logic [7:0] expected;
    logic [7:0] mismatch;
    logic [3:0] mismatch_count;

    assign pattern = {sent_history[0] ^ sent_history[2],
                      sent_history[6] ^ sent_history[0] ^ sent_history[1],
                      sent_history[5:0] ^ sent_history[6:1]};

    assign expected = {local_history[0] ^ local_history[2],
                       local_history[6] ^ local_history[0] ^ local_history[1],
                       local_history[5:0] ^ local_history[6:1]};

    assign mismatch = locked ? received ^ expected
                             : received ^ {received[0], local_history}
                                        ^ {received[1:0], local_history[6:1]};

    assign mismatch_count = 4'($countones(mismatch));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sent_history     <= SEED;
            local_history    <= 7'd0;
            word_error       <= 1'b0;
            error_bits       <= 4'd0;
        end else begin
            sent_history     <= pattern[7:1];
            local_history    <= locked ? expected[7:1] : received[7:1];
            word_error       <= |mismatch;

            // The slice sums the eight counts, so a word seen with clear
            // is dropped here, as clear drops it from the sum.
            error_bits <= count_enable && !clear ? mismatch_count : 4'd0;
        end
    end

endmodule
