// ----------------------------------------------------------------------------
// dq_slice.sv    x8 DQ slice logic, top level
// ----------------------------------------------------------------------------

module dq_slice (
    input  logic        clk,
    input  logic        clk2,
    input  logic        rst_n,

    input  logic [63:0] tx_data,
    output logic [63:0] rx_data,
    output logic        rx_valid,

    input  logic [5:0]  reg_address,
    input  logic        reg_write,
    input  logic [7:0]  reg_write_data,
    output logic [7:0]  reg_read_data,

    output logic [31:0] tx_nibble,
    output logic        dqs_run,
    output logic [5:0]  drv_pu,
    output logic [5:0]  drv_pd,
    output logic        drv_en,
    output logic        term_en,
    output logic        rx_en,
    output logic [5:0]  vref_code,
    output logic [63:0] deskew_code,
    output logic        demux_reset,
    output logic [5:0]  zq_pu,
    output logic [5:0]  zq_pd,
    output logic        zq_phase,
    output logic        zq_swap,
    output logic        zq_clk,

    input  logic [7:0]  rx_clk2,
    input  logic [31:0] rx_q,
    input  logic        zq_out
);

    // A word taken from tx_data at clk edge T is on rx_data from the clk
    // edge T + 5 word clocks. The latest FIFO write comes about 4.2 ns after
    // T: 0.5 ns in tx_gearbox, about 1.2 ns of transmitter and flight, 1 ns
    // for the eight bits, and up to 1.5 ns through the demux to the next
    // word edge. A read 5 ns after T leaves at least 250 ps after it.
    localparam int LATENCY_WORD_CLOCKS = 5;

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------

    logic       clk_rst_n;
    logic       clk2_rst_n;
    logic [7:0] strobe_rst_n;

    reset_sync clk_reset  (.clk(clk),  .async_rst_n(rst_n), .rst_n(clk_rst_n));
    reset_sync clk2_reset (.clk(clk2), .async_rst_n(rst_n), .rst_n(clk2_rst_n));

    // ------------------------------------------------------------------------
    // Control
    // ------------------------------------------------------------------------

    logic        start, track, prbs_mode, prbs_clear;
    logic        vref_write, drv_pu_write, drv_pd_write;
    logic [7:0]  deskew_write;
    logic [7:0]  write_value;

    logic        zq_start, zq_done, zq_fail;
    logic [1:0]  zq_error;
    logic [5:0]  zq_pu_code, zq_pd_code;

    logic [63:0] read_word;
    logic [7:0]  word_error;
    logic [7:0]  prbs_locked;
    logic [23:0] fifo_distance;
    logic [7:0]  fifo_centre, fifo_adjust;
    logic [23:0] fifo_adjust_amount;
    logic [23:0] slip;

    logic [7:0]  fixed_word;
    logic        send_prbs, send_mission, dqs_enable;
    logic [7:0]  quiet_pins;
    logic        busy, done, failed, timed_out, margin_low;
    logic [3:0]  step;
    logic [7:0]  error_code, error_pins, first_eye_skipped;
    logic [3:0]  track_passes;

    logic [63:0] prbs_word;
    logic [31:0] pin_errors;
    logic [15:0] prbs_errors;
    logic [31:0] prbs_bits;
    logic        prbs_counting;
    logic [LATENCY_WORD_CLOCKS+1:0] prbs_in_flight;
    logic [4:0]  error_pair [4];
    logic [6:0]  error_word;
    logic [16:0] error_sum;

    regs #(
        .LATENCY (LATENCY_WORD_CLOCKS)
    ) registers (
        .clk               (clk),
        .rst_n             (clk_rst_n),
        .address           (reg_address),
        .write             (reg_write),
        .write_data        (reg_write_data),
        .read_data         (reg_read_data),
        .start             (start),
        .track             (track),
        .prbs_mode         (prbs_mode),
        .prbs_clear        (prbs_clear),
        .vref_write        (vref_write),
        .drv_pu_write      (drv_pu_write),
        .drv_pd_write      (drv_pd_write),
        .deskew_write      (deskew_write),
        .write_value       (write_value),
        .busy              (busy),
        .done              (done),
        .failed            (failed),
        .timed_out         (timed_out),
        .margin_low        (margin_low),
        .step              (step),
        .error_code        (error_code),
        .error_pins        (error_pins),
        .first_eye_skipped (first_eye_skipped),
        .track_passes      (track_passes),
        .vref_code         (vref_code),
        .drv_pu            (drv_pu),
        .drv_pd            (drv_pd),
        .deskew_code       (deskew_code),
        .slip              (slip),
        .prbs_errors       (prbs_errors),
        .prbs_bits         (prbs_bits)
    );

    zq_cal calibration (
        .clk      (clk),
        .rst_n    (clk_rst_n),
        .start    (zq_start),
        .zq_out   (zq_out),
        .zq_pu    (zq_pu),
        .zq_pd    (zq_pd),
        .zq_phase (zq_phase),
        .zq_swap  (zq_swap),
        .zq_clk   (zq_clk),
        .done     (zq_done),
        .fail     (zq_fail),
        .error    (zq_error),
        .pu_code  (zq_pu_code),
        .pd_code  (zq_pd_code)
    );

    train #(
        .LATENCY (LATENCY_WORD_CLOCKS)
    ) sequencer (
        .clk                (clk),
        .rst_n              (clk_rst_n),
        .start              (start),
        .track              (track),
        .prbs_mode          (prbs_mode),
        .vref_write         (vref_write),
        .drv_pu_write       (drv_pu_write),
        .drv_pd_write       (drv_pd_write),
        .deskew_write       (deskew_write),
        .write_value        (write_value),
        .zq_start           (zq_start),
        .zq_done            (zq_done),
        .zq_fail            (zq_fail),
        .zq_error           (zq_error),
        .zq_pu_code         (zq_pu_code),
        .zq_pd_code         (zq_pd_code),
        .rx_word            (read_word),
        .word_error         (word_error),
        .prbs_locked        (prbs_locked),
        .fifo_distance      (fifo_distance),
        .fifo_centre        (fifo_centre),
        .fifo_adjust        (fifo_adjust),
        .fifo_adjust_amount (fifo_adjust_amount),
        .slip               (slip),
        .fixed_word         (fixed_word),
        .send_prbs          (send_prbs),
        .quiet_pins         (quiet_pins),
        .send_mission       (send_mission),
        .dqs_enable         (dqs_enable),
        .drv_pu             (drv_pu),
        .drv_pd             (drv_pd),
        .drv_en             (drv_en),
        .term_en            (term_en),
        .rx_en              (rx_en),
        .demux_reset        (demux_reset),
        .vref_code          (vref_code),
        .deskew_code        (deskew_code),
        .busy               (busy),
        .done               (done),
        .failed             (failed),
        .timed_out          (timed_out),
        .margin_low         (margin_low),
        .step               (step),
        .error_code         (error_code),
        .error_pins         (error_pins),
        .first_eye_skipped  (first_eye_skipped),
        .track_passes       (track_passes)
    );

    // ------------------------------------------------------------------------
    // Transmit
    // ------------------------------------------------------------------------

    logic [63:0] tx_word;

    // a quiet pin holds its output low, so that its neighbours' eye edges
    // are found without crosstalk
    for (genvar pin = 0; pin < 8; pin++) begin : transmit_word
        assign tx_word[8*pin +: 8] = send_mission     ? tx_data[8*pin +: 8]
                                   : quiet_pins[pin] ? 8'h00
                                   : send_prbs       ? prbs_word[8*pin +: 8]
                                   : fixed_word;
    end

    tx_gearbox transmit (
        .clk        (clk),
        .clk_rst_n  (clk_rst_n),
        .clk2       (clk2),
        .clk2_rst_n (clk2_rst_n),
        .word       (tx_word),
        .nibble     (tx_nibble)
    );

    always_ff @(posedge clk2 or negedge clk2_rst_n) begin
        if (!clk2_rst_n) dqs_run <= 1'b0;
        else             dqs_run <= dqs_enable;
    end

    // ------------------------------------------------------------------------
    // Receive, one strobe domain a pin
    // ------------------------------------------------------------------------

    // A word counts only when it and the word before it were sent as PRBS
    // after training, because the checkers, unlocked once training has
    // centred the pins, predict each word from the seven bits before it.
    // The flag of the word taken at clk edge T enters prbs_in_flight at T.
    // The word is on the checkers' input from edge T + LATENCY_WORD_CLOCKS
    // and counted at the edge after, when its flag is at LATENCY_WORD_CLOCKS
    // and that of the word before at LATENCY_WORD_CLOCKS + 1. The words
    // still in flight when checking starts, after training or from mission
    // mode, are therefore not counted.
    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n) prbs_in_flight <= '0;
        else            prbs_in_flight <= {prbs_in_flight[LATENCY_WORD_CLOCKS:0],
                                           done && send_prbs};
    end

    assign prbs_counting = done && prbs_mode
                        && prbs_in_flight[LATENCY_WORD_CLOCKS]
                        && prbs_in_flight[LATENCY_WORD_CLOCKS+1];

    for (genvar pin = 0; pin < 8; pin++) begin : receive
        logic       word_valid;
        logic [7:0] word;

        reset_sync strobe_reset (
            .clk         (rx_clk2[pin]),
            .async_rst_n (rst_n),
            .rst_n       (strobe_rst_n[pin])
        );

        rx_gearbox gearbox (
            .rx_clk2    (rx_clk2[pin]),
            .rst_n      (strobe_rst_n[pin]),
            .q          (rx_q[4*pin +: 4]),
            .word_valid (word_valid),
            .word       (word)
        );

        rx_fifo fifo (
            .rx_clk2       (rx_clk2[pin]),
            .write_rst_n   (strobe_rst_n[pin]),
            .write_enable  (word_valid),
            .write_data    (word),
            .clk           (clk),
            .clk2          (clk2),
            .rst_n         (clk_rst_n),
            .centre        (fifo_centre[pin]),
            .adjust        (fifo_adjust[pin]),
            .adjust_amount (fifo_adjust_amount[3*pin +: 3]),
            .slip          (slip[3*pin +: 3]),
            .read_data     (read_word[8*pin +: 8]),
            .distance      (fifo_distance[3*pin +: 3])
        );

        prbs #(
            .SEED (7'(8'h11 * (pin + 1)))
        ) sequence_check (
            .clk          (clk),
            .rst_n        (clk_rst_n),
            .pattern      (prbs_word[8*pin +: 8]),
            .received     (read_word[8*pin +: 8]),
            .locked       (prbs_locked[pin]),
            .count_enable (prbs_counting),
            .clear        (prbs_clear),
            .word_error   (word_error[pin]),
            .error_bits   (pin_errors[4*pin +: 4])
        );
    end

    // ------------------------------------------------------------------------
    // Outputs and PRBS totals
    // ------------------------------------------------------------------------

    assign rx_data = read_word;

    // The bit errors of the eight pins are summed in two register stages
    // before they are added to the count, which saturates. clear also drops
    // the words still in the sum.
    assign error_sum = {1'b0, prbs_errors} + {10'd0, error_word};

    always_ff @(posedge clk or negedge clk_rst_n) begin
        if (!clk_rst_n) begin
            rx_valid    <= 1'b0;
            for (int pair = 0; pair < 4; pair++) error_pair[pair] <= 5'd0;
            error_word  <= 7'd0;
            prbs_errors <= 16'd0;
            prbs_bits   <= 32'd0;
        end else begin
            rx_valid <= done && send_mission;
            for (int pair = 0; pair < 4; pair++)
                error_pair[pair] <= prbs_clear ? 5'd0
                                  : 5'(pin_errors[8*pair +: 4]) + 5'(pin_errors[8*pair + 4 +: 4]);
            error_word <= prbs_clear ? 7'd0
                        : 7'(error_pair[0]) + 7'(error_pair[1]) + 7'(error_pair[2]) + 7'(error_pair[3]);
            if (prbs_clear)         prbs_errors <= 16'd0;
            else if (error_sum[16]) prbs_errors <= 16'hFFFF;
            else                    prbs_errors <= error_sum[15:0];
            if (prbs_clear)                               prbs_bits <= 32'd0;
            else if (prbs_counting && !(&prbs_bits[31:6]))    prbs_bits <= prbs_bits + 32'd64;
        end
    end

endmodule
