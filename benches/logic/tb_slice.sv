// ----------------------------------------------------------------------------
// tb_slice.sv    cocotb wrapper that plays model events into dq_slice
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module tb_slice;

    localparam int SLOTS      = 3;
    localparam int SLOT_BITS  = 48;
    localparam int EVENT_BITS = 8 * SLOTS * SLOT_BITS + 8;
    localparam int LOG_DEPTH  = 4;
    localparam int LOG_BITS   = 16 + LOG_DEPTH * 40;

    // ------------------------------------------------------------------------
    // Clocks and inputs
    // ------------------------------------------------------------------------
    // Both clocks start high without an edge at time 0, so the first clk2
    // rising edge is at 500 ps and the first clk rising edge at 1000 ps.
    // service follows clk by 1 ps, after every register of the edge has
    // settled, and is the one edge that Python waits on.

    logic                  clk            = 1'b1;
    logic                  clk2           = 1'b1;
    logic                  service        = 1'b1;
    logic                  rst_n          = 1'b1;
    logic [63:0]           tx_data        = 64'd0;
    logic [5:0]            reg_address    = 6'd0;
    logic                  reg_write      = 1'b0;
    logic [7:0]            reg_write_data = 8'd0;
    logic                  zq_out         = 1'b0;
    logic [EVENT_BITS-1:0] events         = '0;

    always #500 clk  = ~clk;
    always #250 clk2 = ~clk2;
    always @(clk) service <= #1 clk;

    // ------------------------------------------------------------------------
    // Slice
    // ------------------------------------------------------------------------

    logic [63:0] rx_data;
    logic        rx_valid;
    logic [7:0]  reg_read_data;
    logic [31:0] tx_nibble;
    logic        dqs_run;
    logic [5:0]  drv_pu, drv_pd;
    logic        drv_en, term_en, rx_en;
    logic [5:0]  vref_code;
    logic [63:0] deskew_code;
    logic        demux_reset;
    logic [5:0]  zq_pu, zq_pd;
    logic        zq_phase, zq_swap, zq_clk;
    logic [7:0]  rx_clk2 = 8'd0;
    logic [31:0] rx_q    = 32'd0;

    dq_slice dut (
        .clk            (clk),
        .clk2           (clk2),
        .rst_n          (rst_n),
        .tx_data        (tx_data),
        .rx_data        (rx_data),
        .rx_valid       (rx_valid),
        .reg_address    (reg_address),
        .reg_write      (reg_write),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .tx_nibble      (tx_nibble),
        .dqs_run        (dqs_run),
        .drv_pu         (drv_pu),
        .drv_pd         (drv_pd),
        .drv_en         (drv_en),
        .term_en        (term_en),
        .rx_en          (rx_en),
        .vref_code      (vref_code),
        .deskew_code    (deskew_code),
        .demux_reset    (demux_reset),
        .zq_pu          (zq_pu),
        .zq_pd          (zq_pd),
        .zq_phase       (zq_phase),
        .zq_swap        (zq_swap),
        .zq_clk         (zq_clk),
        .rx_clk2        (rx_clk2),
        .rx_q           (rx_q),
        .zq_out         (zq_out)
    );

    // ------------------------------------------------------------------------
    // What Python reads
    // ------------------------------------------------------------------------
    // sent_* hold what the serialisers captured at the last clk2 edge.

    logic [31:0] sent_nibble = 32'd0;
    logic        sent_dqs    = 1'b0;

    always @(posedge clk2) begin
        sent_nibble <= tx_nibble;
        sent_dqs    <= dqs_run;
    end

    wire [166:0] observed = {sent_dqs, sent_nibble, dqs_run, tx_nibble,
                             zq_clk, zq_swap, zq_phase, zq_pd, zq_pu,
                             demux_reset, deskew_code, vref_code,
                             rx_en, term_en, drv_en, drv_pd, drv_pu};

    wire [72:0] words = {rx_valid, reg_read_data, rx_data};

    wire [206:0] slice_outputs = {tx_nibble, dqs_run, drv_pu, drv_pd, drv_en,
                                  term_en, rx_en, vref_code, deskew_code,
                                  demux_reset, zq_pu, zq_pd, zq_phase, zq_swap,
                                  zq_clk, rx_data, rx_valid, reg_read_data};

    // ------------------------------------------------------------------------
    // Model events
    // ------------------------------------------------------------------------
    // Python writes every event of the next word clock at once, with delays
    // from the time of the write. A slot is valid, nibble, then the delays of
    // q, the rising edge and the falling edge in ps. The top byte counts the
    // writes so that every write is a change.

    wire [EVENT_BITS-1:0] event_load = events;
    wire [LOG_BITS*8-1:0] write_log;

    for (genvar pin = 0; pin < 8; pin++) begin : play
        logic [SLOT_BITS-1:0] entry;
        logic [15:0]          count = 16'd0;
        logic [31:0]          write_time [LOG_DEPTH];
        logic [7:0]           write_word [LOG_DEPTH];
        logic [7:0]           raw_before = 8'd0;
        logic [15:0]          raw_window;

        initial begin
            for (int k = 0; k < LOG_DEPTH; k++) begin
                write_time[k] = 32'd0;
                write_word[k] = 8'd0;
            end
        end

        always @(event_load) begin
            for (int slot = 0; slot < SLOTS; slot++) begin
                entry = event_load[(pin * SLOTS + slot) * SLOT_BITS +: SLOT_BITS];
                if (entry[0]) begin
                    rx_q[4*pin +: 4] <= #(entry[18:5])  entry[4:1];
                    rx_clk2[pin]     <= #(entry[32:19]) 1'b1;
                    rx_clk2[pin]     <= #(entry[46:33]) 1'b0;
                end
            end
        end

        // FIFO writes, for the margin that the harness measures. The FIFO
        // holds unaligned words, so each write is logged as the word that it
        // completes at the pin's slip, the last bits of which it carries.
        always @(posedge rx_clk2[pin]) begin
            if (!dut.strobe_rst_n[pin]) begin
                raw_before <= 8'd0;
            end else if (dut.receive[pin].word_valid) begin
                raw_window = {dut.receive[pin].word, raw_before} << dut.slip[3*pin +: 3];
                write_time[count % LOG_DEPTH] <= 32'($time);
                write_word[count % LOG_DEPTH] <= raw_window[15:8];
                raw_before                    <= dut.receive[pin].word;
                count                         <= count + 16'd1;
            end
        end

        assign write_log[pin * LOG_BITS +: 16] = count;
        for (genvar k = 0; k < LOG_DEPTH; k++) begin : ring
            assign write_log[pin * LOG_BITS + 16 + 40 * k +: 40] = {write_word[k], write_time[k]};
        end
    end

endmodule
