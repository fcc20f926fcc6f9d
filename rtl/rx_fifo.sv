// ----------------------------------------------------------------------------
// rx_fifo.sv    strobe-to-word-clock FIFO, read offset and word aligner
// ----------------------------------------------------------------------------

module rx_fifo (
    input  logic       rx_clk2,
    input  logic       write_rst_n,
    input  logic       write_enable,
    input  logic [7:0] write_data,

    input  logic       clk,
    input  logic       clk2,
    input  logic       rst_n,
    input  logic       centre,
    input  logic       adjust,
    input  logic [2:0] adjust_amount,
    input  logic [2:0] slip,
    output logic [7:0] read_data,
    output logic [2:0] distance
);

    logic [7:0] memory [8];
    logic [2:0] write_pointer;
    logic [2:0] write_gray;
    logic [2:0] write_next;

    logic [2:0] read_pointer;
    logic [2:0] gray_meta;
    logic [2:0] gray_sync;
    logic [2:0] sample_late;
    logic [2:0] sample_early;
    logic [2:0] sample_mid;
    logic [2:0] stage_whole, stage_early, stage_mid, stage_late, stage_entry;
    logic [2:0] check_whole, check_early, check_mid, check_late, check_entry;
    logic [2:0] sync_binary;
    // only bit 2 of each distance is read
    /* verilator lint_off UNUSEDSIGNAL */
    logic [2:0] past_whole, past_early, past_mid, past_late;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [3:0] seen;

    logic [7:0]  read_word;
    logic [7:0]  read_before;
    // the low byte holds only bits that the slip shifts past
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] read_window;
    /* verilator lint_on UNUSEDSIGNAL */

    // ------------------------------------------------------------------------
    // Write side
    // ------------------------------------------------------------------------

    assign write_next = write_pointer + 3'd1;

    always_ff @(posedge rx_clk2 or negedge write_rst_n) begin
        if (!write_rst_n) begin
            write_pointer <= 3'd0;
            write_gray    <= 3'd0;
            for (int entry = 0; entry < 8; entry++) memory[entry] <= 8'd0;
        end else if (write_enable) begin
            memory[write_pointer] <= write_data;
            write_pointer         <= write_next;
            write_gray            <= write_next ^ (write_next >> 1);
        end
    end

    // ------------------------------------------------------------------------
    // Read side
    // ------------------------------------------------------------------------

    // centre places the read one to two words behind the write, which
    // leaves room for the deskew sweeps of training
    assign sync_binary = {gray_sync[2], gray_sync[2] ^ gray_sync[1], ^gray_sync};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta    <= 3'd0;
            gray_sync    <= 3'd0;
            read_pointer <= 3'd0;
            read_word    <= 8'd0;
            read_before  <= 8'd0;
        end else begin
            gray_meta   <= write_gray;
            gray_sync   <= gray_meta;
            read_word   <= memory[read_pointer];
            read_before <= read_word;
            if (centre)      read_pointer <= sync_binary + 3'd1;
            else if (adjust) read_pointer <= read_pointer + 3'd1 + adjust_amount;
            else             read_pointer <= read_pointer + 3'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Word alignment
    // ------------------------------------------------------------------------
    // The memory holds the words unaligned, and the slip takes each word
    // from the entry just read and the one before it, each step one bit
    // earlier. Just after a centre or an adjust the two entries are not
    // neighbours, so that one word is wrong, and training waits longer than
    // that before it reads.

    assign read_window = {read_word, read_before} << slip;
    assign read_data   = read_window[15:8];

    // ------------------------------------------------------------------------
    // Write-to-read distance
    // ------------------------------------------------------------------------
    // The write pointer is sampled 1000, 750, 500 and 250 ps before each read
    // edge. The distance counts the samples that already saw the entry being
    // read, so 1 or more means at least 250 ps between write and read.

    // sample_late has no reset, because a reset released on clk cannot reach
    // it half a clk2 period later through the whole reset tree. It only
    // copies write_gray, which is zero while the write side is in reset.
    always_ff @(negedge clk2) sample_late <= write_gray;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_early <= 3'd0;
            sample_mid   <= 3'd0;
        end else begin
            sample_early <= sample_late;
            sample_mid   <= write_gray;
        end
    end

    // The second stage turns the Gray samples into binary distances past
    // the entry read. A sample one to four entries ahead of it leaves a
    // distance of 0 to 3, whose bit 2 is clear.
    assign past_whole = check_whole - check_entry - 3'd1;
    assign past_early = check_early - check_entry - 3'd1;
    assign past_mid   = check_mid - check_entry - 3'd1;
    assign past_late  = check_late - check_entry - 3'd1;
    assign seen = ~{past_whole[2], past_early[2], past_mid[2], past_late[2]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {stage_whole, stage_early, stage_mid, stage_late, stage_entry} <= '0;
            {check_whole, check_early, check_mid, check_late, check_entry} <= '0;
            distance <= 3'd0;
        end else begin
            stage_whole <= gray_meta;
            stage_early <= sample_early;
            stage_mid   <= sample_mid;
            stage_late  <= sample_late;
            stage_entry <= read_pointer;
            check_whole <= {stage_whole[2], stage_whole[2] ^ stage_whole[1], ^stage_whole};
            check_early <= {stage_early[2], stage_early[2] ^ stage_early[1], ^stage_early};
            check_mid   <= {stage_mid[2], stage_mid[2] ^ stage_mid[1], ^stage_mid};
            check_late  <= {stage_late[2], stage_late[2] ^ stage_late[1], ^stage_late};
            check_entry <= stage_entry;
            distance    <= 3'($countones(seen));
        end
    end

endmodule
