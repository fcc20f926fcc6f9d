// ----------------------------------------------------------------------------
// train.sv    training sequencer with a time-out on every step
// ----------------------------------------------------------------------------

module train #(
    parameter int LATENCY = 5
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic        track,
    input  logic        prbs_mode,
    input  logic        vref_write,
    input  logic        drv_pu_write,
    input  logic        drv_pd_write,
    input  logic [7:0]  deskew_write,
    input  logic [7:0]  write_value,

    output logic        zq_start,
    input  logic        zq_done,
    input  logic        zq_fail,
    input  logic [1:0]  zq_error,
    input  logic [5:0]  zq_pu_code,
    input  logic [5:0]  zq_pd_code,

    input  logic [63:0] rx_word,
    input  logic [7:0]  word_error,
    output logic [7:0]  prbs_locked,
    input  logic [23:0] fifo_distance,
    output logic [7:0]  fifo_centre,
    output logic [7:0]  fifo_adjust,
    output logic [23:0] fifo_adjust_amount,
    output logic [23:0] slip,

    output logic [7:0]  fixed_word,
    output logic        send_prbs,
    output logic [7:0]  quiet_pins,
    output logic        send_mission,
    output logic        dqs_enable,

    output logic [5:0]  drv_pu,
    output logic [5:0]  drv_pd,
    output logic        drv_en,
    output logic        term_en,
    output logic        rx_en,
    output logic        demux_reset,
    output logic [5:0]  vref_code,
    output logic [63:0] deskew_code,

    output logic        busy,
    output logic        done,
    output logic        failed,
    output logic        timed_out,
    output logic        margin_low,
    output logic [3:0]  step,
    output logic [7:0]  error_code,
    output logic [7:0]  error_pins,
    output logic [7:0]  first_eye_skipped,
    output logic [3:0]  track_passes
);

    // ------------------------------------------------------------------------
    // Steps, causes and timing
    // ------------------------------------------------------------------------

    typedef enum logic [3:0] {
        IDLE        = 4'd0,
        INIT        = 4'd1,
        ZQ          = 4'd2,
        TERM        = 4'd3,
        PREAMBLE    = 4'd4,
        COARSE      = 4'd5,
        RECENTRE    = 4'd6,
        ALIGN       = 4'd7,
        FINE        = 4'd8,
        VREF        = 4'd9,
        FINE_AGAIN  = 4'd10,
        FIFO        = 4'd11,
        DONE        = 4'd12,
        TRACK       = 4'd13,
        FAIL        = 4'd14,
        TRACK_CHECK = 4'd15
    } state_t;

    localparam logic [3:0] CAUSE_TIMEOUT      = 4'd1;
    localparam logic [3:0] CAUSE_ZQ_AT_END    = 4'd2;
    localparam logic [3:0] CAUSE_ZQ_UNDECIDED = 4'd3;
    localparam logic [3:0] CAUSE_NO_EYE       = 4'd4;
    localparam logic [3:0] CAUSE_NO_ALIGNMENT = 4'd5;
    localparam logic [3:0] CAUSE_ALIGN_LOST   = 4'd6;
    localparam logic [3:0] CAUSE_EDGE_RANGE   = 4'd7;
    localparam logic [3:0] CAUSE_MOVED        = 4'd8;
    localparam logic [3:0] CAUSE_NO_MARKER    = 4'd9;
    localparam logic [3:0] CAUSE_LATENCY      = 4'd10;
    localparam logic [3:0] CAUSE_FIFO_MARGIN  = 4'd11;

    localparam logic [1:0] SEND_ZERO   = 2'd0;
    localparam logic [1:0] SEND_1100   = 2'd1;
    localparam logic [1:0] SEND_ALIGN  = 2'd2;
    localparam logic [1:0] SEND_MARKER = 2'd3;

    localparam logic [7:0] WORD_ALIGN  = 8'h0F;
    localparam logic [7:0] WORD_MARKER = 8'hF0;

    localparam logic [1:0] VREF_DOWN  = 2'd0;
    localparam logic [1:0] VREF_UP    = 2'd1;
    localparam logic [1:0] VREF_FINAL = 2'd2;

    // A deskew step reaches the searches as a whole word within 6.6 word
    // clocks: up to 2.6 ns to the FIFO write, one to two words in the FIFO
    // after centring, and two registers.
    localparam int PIPELINE         = 7;
    localparam int DWELL            = 16;
    localparam int TERM_CLOCKS      = 64;
    localparam int DEMUX_HOLD       = 8;
    localparam int PREAMBLE_CLOCKS  = 16;
    localparam int ALIGN_CHECK      = 16;
    localparam int MARKER_SEARCH    = 32;
    localparam int FIFO_CHECK       = 32;
    localparam logic [5:0] VREF_START = 6'd32;

    // A one-code Vref step settles to half a code in about 43 word clocks at
    // the vref_dac's full-scale time constant. The search backs away from
    // the centre on both sides, so a shorter wait shifts both edges inward
    // alike and leaves the centre where it is.
    localparam int VREF_STEP_SETTLE = 32;
    localparam int VREF_JUMP_SETTLE = 320;

    localparam logic [9:0] DQS_ON      = 10'(DEMUX_HOLD + 8);
    localparam logic [9:0] FIFO_START  = 10'(DEMUX_HOLD + 8 + PREAMBLE_CLOCKS);
    localparam logic [9:0] CODES_HOME  = 10'(DEMUX_HOLD + 8 + PREAMBLE_CLOCKS + PIPELINE + 8);
    localparam logic [9:0] SETTLED     = 10'(PIPELINE + 8);
    localparam logic [9:0] CHECK_START = 10'(2 * PIPELINE + 16);
    localparam logic [9:0] MARKER_END  = 10'(PIPELINE + 8 + MARKER_SEARCH);
    localparam logic [9:0] VERIFY_FROM = 10'(PIPELINE + 8 + MARKER_SEARCH + 8);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    state_t      state;
    logic [9:0]  timer;
    logic [13:0] step_timer;
    logic [3:0]  tx_count;
    logic [1:0]  send_fixed;
    logic        aligned_before;
    logic [63:0] received;
    logic [3:0]  zq_cause;

    logic [7:0]  search_seek;
    logic [7:0]  seek_value;
    logic [2:0]  search_command;
    logic        odd_pins;
    logic        search_busy;
    logic [7:0]  search_fail;
    logic        search_moved;
    logic        search_off_line;
    logic [3:0]  search_passes;

    logic [5:0]  vref_start_code;
    logic [5:0]  vref_low;
    logic [1:0]  vref_phase;
    logic        vref_jump;
    logic [9:0]  vref_settle;
    logic [9:0]  vref_last;
    logic [5:0]  vref_centre;

    logic [7:0]  marker_found;
    logic [7:0]  marker_seen;
    logic [7:0]  aligned;
    logic [7:0]  unaligned;
    logic [31:0] slip_found;
    logic [7:0]  distance_zero;
    logic        marker_due;
    logic [3:0]  marker_phase;
    logic        any_error;
    logic        idle_state;
    logic        timed_step;
    logic [13:0] step_limit;
    logic        edge_step;
    logic [7:0]  search_pins;

    assign step         = state;
    assign marker_phase = tx_count - 4'd2 - 4'(LATENCY);
    assign marker_due   = marker_phase == 4'd0;
    assign any_error    = |word_error;
    assign idle_state   = state == IDLE || state == DONE || state == FAIL;
    assign timed_step   = !idle_state && state != INIT;
    assign vref_centre  = 6'(({1'b0, vref_low} + {1'b0, vref_code}) >> 1);
    assign vref_settle  = vref_jump ? 10'(VREF_JUMP_SETTLE + PIPELINE)
                                    : 10'(VREF_STEP_SETTLE + PIPELINE);
    assign vref_last    = vref_jump ? 10'(VREF_JUMP_SETTLE + PIPELINE + DWELL - 1)
                                    : 10'(VREF_STEP_SETTLE + PIPELINE + DWELL - 1);
    assign edge_step    = state == FINE || state == FINE_AGAIN || state == TRACK;
    assign search_pins  = odd_pins ? 8'hAA : 8'h55;

    always_comb begin
        case (send_fixed)
            SEND_1100:   fixed_word = 8'h33;
            SEND_ALIGN:  fixed_word = WORD_ALIGN;
            SEND_MARKER: fixed_word = tx_count == 4'd0 ? WORD_MARKER : WORD_ALIGN;
            default:     fixed_word = 8'h00;
        endcase
        case (state)
            ZQ:                      step_limit = 14'd4095;
            TERM, RECENTRE, ALIGN,
            TRACK_CHECK:             step_limit = 14'd255;
            PREAMBLE, COARSE:        step_limit = 14'd1023;
            FINE, FINE_AGAIN:        step_limit = 14'd4095;
            TRACK:                   step_limit = 14'h3FFE;
            VREF:                    step_limit = 14'd8191;
            FIFO:                    step_limit = 14'd511;
            default:                 step_limit = 14'h3FFF;
        endcase
    end

    // The rotation of 0x0F that a pin receives is added to its slip; bit 3
    // of found marks a rotation.
    for (genvar pin = 0; pin < 8; pin++) begin : pin_check
        logic [7:0] value;
        logic [3:0] found;

        assign value = received[8*pin +: 8];

        always_comb begin
            case (value)
                8'h0F:   found = 4'd8;
                8'h87:   found = 4'd9;
                8'hC3:   found = 4'd10;
                8'hE1:   found = 4'd11;
                8'hF0:   found = 4'd12;
                8'h78:   found = 4'd13;
                8'h3C:   found = 4'd14;
                8'h1E:   found = 4'd15;
                default: found = 4'd0;
            endcase
        end

        assign slip_found[4*pin +: 4] = found;
        assign unaligned[pin]         = !found[3];
        assign marker_seen[pin]       = value == WORD_MARKER;
        assign aligned[pin]           = value == WORD_ALIGN;
        assign distance_zero[pin]     = fifo_distance[3*pin +: 3] == 3'd0;
    end

    // ------------------------------------------------------------------------
    // Eye search of the byte
    // ------------------------------------------------------------------------

    localparam logic [2:0] RUN_COARSE = 3'd1;
    localparam logic [2:0] RUN_FULL   = 3'd2;
    localparam logic [2:0] RUN_AGAIN  = 3'd3;
    localparam logic [2:0] RUN_TRACK  = 3'd4;

    eye_search #(
        .PIPELINE (PIPELINE),
        .DWELL    (DWELL)
    ) search (
        .clk        (clk),
        .rst_n      (rst_n),
        .command    (search_command),
        .pins       (search_pins),
        .seek       (search_seek),
        .seek_code  (seek_value),
        .word       (received),
        .word_error (word_error),
        .code       (deskew_code),
        .locked     (prbs_locked),
        .busy       (search_busy),
        .fail       (search_fail),
        .moved      (search_moved),
        .off_line   (search_off_line),
        .skipped    (first_eye_skipped),
        .passes     (search_passes)
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state              <= IDLE;
            timer              <= 10'd0;
            step_timer         <= 14'd0;
            tx_count           <= 4'd0;
            send_fixed         <= SEND_ZERO;
            aligned_before     <= 1'b0;
            received           <= 64'd0;
            zq_cause           <= 4'd0;
            search_seek        <= 8'd0;
            seek_value         <= 8'd0;
            search_command     <= 3'd0;
            odd_pins           <= 1'b0;
            track_passes       <= 4'd0;
            quiet_pins         <= 8'd0;
            vref_start_code    <= VREF_START;
            vref_low           <= 6'd0;
            vref_phase         <= VREF_DOWN;
            vref_jump          <= 1'b0;
            marker_found       <= 8'd0;
            zq_start           <= 1'b0;
            fifo_centre        <= 8'd0;
            fifo_adjust        <= 8'd0;
            fifo_adjust_amount <= 24'd0;
            slip               <= 24'd0;
            send_prbs          <= 1'b0;
            send_mission       <= 1'b0;
            dqs_enable         <= 1'b0;
            drv_pu             <= 6'd32;
            drv_pd             <= 6'd32;
            drv_en             <= 1'b0;
            term_en            <= 1'b0;
            rx_en              <= 1'b0;
            demux_reset        <= 1'b1;
            vref_code          <= VREF_START;
            busy               <= 1'b0;
            done               <= 1'b0;
            failed             <= 1'b0;
            timed_out          <= 1'b0;
            margin_low         <= 1'b0;
            error_code         <= 8'd0;
            error_pins         <= 8'd0;
        end else begin
            zq_start      <= 1'b0;
            fifo_centre   <= 8'd0;
            fifo_adjust   <= 8'd0;
            search_seek    <= 8'd0;
            search_command <= 3'd0;
            tx_count      <= tx_count + 4'd1;
            received      <= rx_word;
            quiet_pins    <= edge_step ? ~search_pins : 8'd0;
            timer         <= timer + 10'd1;
            if (step_timer != 14'h3FFF) step_timer <= step_timer + 14'd1;

            // software writes, accepted between trainings
            if (idle_state) begin
                if (vref_write)   vref_code <= write_value[5:0];
                if (drv_pu_write) drv_pu    <= write_value[5:0];
                if (drv_pd_write) drv_pd    <= write_value[5:0];
                if (deskew_write != 8'd0) begin
                    search_seek <= deskew_write;
                    seek_value  <= write_value;
                end
            end

            if (state == DONE && |distance_zero) margin_low <= 1'b1;

            if (timed_step && step_timer == step_limit) begin
                state      <= FAIL;
                busy       <= 1'b0;
                failed     <= 1'b1;
                timed_out  <= 1'b1;
                error_code <= {state, zq_cause != 4'd0 ? zq_cause : CAUSE_TIMEOUT};
            end else begin
                case (state)
                    IDLE, FAIL: if (start) state <= INIT;

                    DONE: begin
                        send_prbs    <= prbs_mode;
                        send_mission <= ~prbs_mode;
                        if (start) begin
                            state <= INIT;
                        end else if (track) begin
                            track_passes <= 4'd0;
                            send_mission <= 1'b0;
                            send_prbs    <= 1'b1;
                            busy         <= 1'b1;
                            done         <= 1'b0;
                            timer        <= 10'd0;
                            step_timer   <= 14'd0;
                            state        <= TRACK;
                        end
                    end

                    // --------------------------------------------------------
                    // Calibration and start-up
                    // --------------------------------------------------------
                    INIT: begin
                        busy           <= 1'b1;
                        done           <= 1'b0;
                        failed         <= 1'b0;
                        timed_out      <= 1'b0;
                        margin_low     <= 1'b0;
                        error_code     <= 8'd0;
                        error_pins     <= 8'd0;
                        zq_cause       <= 4'd0;
                        dqs_enable     <= 1'b0;
                        demux_reset    <= 1'b1;
                        drv_en         <= 1'b0;
                        term_en        <= 1'b0;
                        rx_en          <= 1'b0;
                        send_prbs      <= 1'b0;
                        send_mission   <= 1'b0;
                        send_fixed     <= SEND_ZERO;
                        vref_code      <= VREF_START;
                        slip           <= 24'd0;
                        aligned_before <= 1'b0;
                        odd_pins       <= 1'b0;
                        search_seek    <= 8'hFF;
                        seek_value     <= 8'd0;
                        zq_start       <= 1'b1;
                        timer          <= 10'd0;
                        step_timer     <= 14'd0;
                        state          <= ZQ;
                    end

                    // A failed calibration is run again until the step times
                    // out, so that a supply still settling at power-up does
                    // not end training.
                    ZQ: if (timer >= 10'd2) begin
                        if (zq_done) begin
                            drv_pu     <= zq_pu_code;
                            drv_pd     <= zq_pd_code;
                            drv_en     <= 1'b1;
                            term_en    <= 1'b1;
                            rx_en      <= 1'b1;
                            timer      <= 10'd0;
                            step_timer <= 14'd0;
                            state      <= TERM;
                        end else if (zq_fail) begin
                            zq_cause <= zq_error == 2'd1 ? CAUSE_ZQ_AT_END : CAUSE_ZQ_UNDECIDED;
                            zq_start <= 1'b1;
                            timer    <= 10'd0;
                        end
                    end

                    TERM: if (timer == 10'(TERM_CLOCKS)) begin
                        timer      <= 10'd0;
                        step_timer <= 14'd0;
                        state      <= PREAMBLE;
                    end

                    // The dividers leave reset while DQS is still static, and
                    // the sweep waits until every code is home at 0.
                    PREAMBLE: begin
                        if (timer == 10'(DEMUX_HOLD)) demux_reset <= 1'b0;
                        if (timer == DQS_ON) begin
                            dqs_enable <= 1'b1;
                            send_fixed <= SEND_1100;
                        end
                        if (timer == FIFO_START) fifo_centre <= 8'hFF;
                        if (timer == CODES_HOME && search_busy)
                            timer <= CODES_HOME;
                        if (timer == CODES_HOME + 10'(PIPELINE + 4)) begin
                            search_command <= RUN_COARSE;
                            timer         <= 10'd0;
                            step_timer    <= 14'd0;
                            state         <= COARSE;
                        end
                    end

                    // --------------------------------------------------------
                    // Eye search and word alignment
                    // --------------------------------------------------------
                    COARSE: if (timer >= 10'd2 && !search_busy) begin
                        if (search_fail != 8'd0) begin
                            state      <= FAIL;
                            busy       <= 1'b0;
                            failed     <= 1'b1;
                            error_code <= {COARSE, CAUSE_NO_EYE};
                            error_pins <= search_fail;
                        end else begin
                            fifo_centre <= 8'hFF;
                            timer       <= 10'd0;
                            step_timer  <= 14'd0;
                            state       <= RECENTRE;
                        end
                    end

                    RECENTRE: if (timer == SETTLED) begin
                        send_prbs  <= 1'b0;
                        send_fixed <= SEND_ALIGN;
                        timer      <= 10'd0;
                        step_timer <= 14'd0;
                        state      <= ALIGN;
                    end

                    ALIGN: begin
                        if (timer == SETTLED) begin
                            if (unaligned != 8'd0) begin
                                state      <= FAIL;
                                busy       <= 1'b0;
                                failed     <= 1'b1;
                                error_code <= {ALIGN, CAUSE_NO_ALIGNMENT};
                                error_pins <= unaligned;
                            end
                            for (int pin = 0; pin < 8; pin++)
                                slip[3*pin +: 3] <= slip[3*pin +: 3] + slip_found[4*pin +: 3];
                        end else if (timer >= CHECK_START && aligned != 8'hFF) begin
                            state      <= FAIL;
                            busy       <= 1'b0;
                            failed     <= 1'b1;
                            error_code <= {ALIGN, CAUSE_ALIGN_LOST};
                            error_pins <= ~aligned;
                        end else if (timer == CHECK_START + 10'(ALIGN_CHECK)) begin
                            send_fixed     <= SEND_ZERO;
                            send_prbs      <= 1'b1;
                            aligned_before <= 1'b1;
                            timer          <= 10'd0;
                            step_timer     <= 14'd0;
                            if (!aligned_before) begin
                                state <= FINE;
                            end else begin
                                vref_start_code <= vref_code;
                                vref_code       <= vref_code - 6'd1;
                                vref_phase      <= VREF_DOWN;
                                vref_jump       <= 1'b0;
                                state           <= VREF;
                            end
                        end
                    end

                    // --------------------------------------------------------
                    // PRBS deskew, Vref, deskew within a quarter UI
                    // --------------------------------------------------------
                    // Even pins are searched first, then odd pins, each
                    // group with its neighbours quiet. The timer stops once
                    // the search has started, because a long search can
                    // outlast the 10-bit timer, whose wrap would start it
                    // again. Tracking runs both groups before it reports a
                    // failed pin, so that every pin is re-centred or held.
                    FINE, FINE_AGAIN, TRACK: begin
                        if (timer == SETTLED) begin
                            case (state)
                                FINE:       search_command <= RUN_FULL;
                                FINE_AGAIN: search_command <= RUN_AGAIN;
                                default:    search_command <= RUN_TRACK;
                            endcase
                        end
                        if (timer == SETTLED + 10'd2) timer <= timer;
                        if (timer >= SETTLED + 10'd2 && !search_busy) begin
                            if (state == TRACK && search_passes > track_passes)
                                track_passes <= search_passes;
                            if ((search_fail & search_pins) != 8'd0 && state != TRACK) begin
                                state      <= FAIL;
                                busy       <= 1'b0;
                                failed     <= 1'b1;
                                error_code <= {state, search_moved
                                                      ? CAUSE_MOVED : CAUSE_EDGE_RANGE};
                                error_pins <= search_fail & search_pins;
                            end else if (!odd_pins) begin
                                odd_pins <= 1'b1;
                                timer    <= 10'd0;
                            end else if (state == FINE) begin
                                odd_pins    <= 1'b0;
                                fifo_centre <= 8'hFF;
                                timer       <= 10'd0;
                                step_timer  <= 14'd0;
                                state       <= RECENTRE;
                            end else if (state == FINE_AGAIN) begin
                                odd_pins    <= 1'b0;
                                send_prbs   <= 1'b0;
                                send_fixed  <= SEND_MARKER;
                                fifo_centre <= 8'hFF;
                                timer       <= 10'd0;
                                step_timer  <= 14'd0;
                                state       <= FIFO;
                            end else begin
                                odd_pins   <= 1'b0;
                                send_prbs  <= 1'b0;
                                send_fixed <= SEND_ALIGN;
                                timer      <= 10'd0;
                                step_timer <= 14'd0;
                                state      <= TRACK_CHECK;
                            end
                        end
                    end

                    // A drift past about 0.55 UI leaves a held code in the
                    // next bit's eye, where tracking centres it without a
                    // single PRBS error, because the search locks its
                    // checker at the present code. The aligned word shows
                    // that slip. The check follows every tracking, a failed
                    // one too, so that a slip is reported as a slip.
                    TRACK_CHECK: begin
                        if (timer >= CHECK_START && aligned != 8'hFF) begin
                            state      <= FAIL;
                            busy       <= 1'b0;
                            failed     <= 1'b1;
                            error_code <= {TRACK, CAUSE_ALIGN_LOST};
                            error_pins <= ~aligned;
                        end else if (timer == CHECK_START + 10'(ALIGN_CHECK)
                                     && search_fail != 8'd0) begin
                            // a centre that would leave the line, or a pass
                            // that found no eye, asks for training
                            send_fixed <= SEND_ZERO;
                            state      <= FAIL;
                            busy       <= 1'b0;
                            failed     <= 1'b1;
                            error_code <= {TRACK, search_off_line
                                                  ? CAUSE_EDGE_RANGE : CAUSE_NO_EYE};
                            error_pins <= search_fail;
                        end else if (timer == CHECK_START + 10'(ALIGN_CHECK)) begin
                            send_fixed <= SEND_ZERO;
                            busy       <= 1'b0;
                            done       <= 1'b1;
                            state      <= DONE;
                        end
                    end

                    // Vref steps away from the start on each side until a
                    // dwell shows errors; the centre lies between the two
                    // failing codes.
                    VREF: begin
                        if (vref_phase == VREF_FINAL) begin
                            if (timer == 10'(VREF_JUMP_SETTLE)) begin
                                timer      <= 10'd0;
                                step_timer <= 14'd0;
                                state      <= FINE_AGAIN;
                            end
                        end else if (timer >= vref_settle && any_error) begin
                            timer <= 10'd0;
                            if (vref_phase == VREF_DOWN) begin
                                vref_low    <= vref_code;
                                vref_code   <= vref_start_code + 6'd1;
                                vref_phase  <= VREF_UP;
                                vref_jump   <= 1'b1;
                            end else begin
                                vref_code  <= vref_centre;
                                vref_phase <= VREF_FINAL;
                            end
                        end else if (timer == vref_last) begin
                            timer       <= 10'd0;
                            vref_jump   <= 1'b0;
                            if (vref_phase == VREF_DOWN) begin
                                if (vref_code == 6'd0) begin
                                    vref_low    <= 6'd0;
                                    vref_code   <= vref_start_code + 6'd1;
                                    vref_phase  <= VREF_UP;
                                    vref_jump   <= 1'b1;
                                end else begin
                                    vref_code <= vref_code - 6'd1;
                                end
                            end else if (vref_code == 6'd63) begin
                                vref_code  <= vref_centre;
                                vref_phase <= VREF_FINAL;
                            end else begin
                                vref_code <= vref_code + 6'd1;
                            end
                        end
                    end

                    // --------------------------------------------------------
                    // FIFO read offset
                    // --------------------------------------------------------
                    // A marker word leaves when tx_count is 0. It is seen here
                    // two clocks after the FIFO presents it, so its latency is
                    // tx_count - 2, and each read pointer moves by the
                    // difference from LATENCY.
                    FIFO: begin
                        if (timer == 10'd0) marker_found <= 8'd0;
                        if (timer >= SETTLED && timer < MARKER_END) begin
                            for (int pin = 0; pin < 8; pin++) begin
                                if (marker_seen[pin] && !marker_found[pin]) begin
                                    marker_found[pin]            <= 1'b1;
                                    fifo_adjust_amount[3*pin +: 3] <= marker_phase[2:0];
                                end
                            end
                        end
                        if (timer == MARKER_END) begin
                            if (marker_found != 8'hFF) begin
                                state      <= FAIL;
                                busy       <= 1'b0;
                                failed     <= 1'b1;
                                error_code <= {FIFO, CAUSE_NO_MARKER};
                                error_pins <= ~marker_found;
                            end else begin
                                fifo_adjust <= 8'hFF;
                            end
                        end else if (timer >= VERIFY_FROM) begin
                            if (marker_seen != {8{marker_due}}) begin
                                state      <= FAIL;
                                busy       <= 1'b0;
                                failed     <= 1'b1;
                                error_code <= {FIFO, CAUSE_LATENCY};
                                error_pins <= marker_seen ^ {8{marker_due}};
                            end else if (distance_zero != 8'd0) begin
                                state      <= FAIL;
                                busy       <= 1'b0;
                                failed     <= 1'b1;
                                error_code <= {FIFO, CAUSE_FIFO_MARGIN};
                                error_pins <= distance_zero;
                            end else if (timer == VERIFY_FROM + 10'(FIFO_CHECK)) begin
                                send_fixed   <= SEND_ZERO;
                                send_prbs    <= prbs_mode;
                                send_mission <= ~prbs_mode;
                                busy         <= 1'b0;
                                done         <= 1'b1;
                                state        <= DONE;
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
