// ----------------------------------------------------------------------------
// eye_search.sv    eye search of the byte and per-bit code movers
// ----------------------------------------------------------------------------

module eye_search #(
    parameter int PIPELINE = 7,    // clocks from a code step to the search seeing its words
    parameter int DWELL    = 16,   // words observed at one code near an eye edge
    parameter int MIN_EYE  = 8,    // shortest run of clean codes taken as an eye, a power of two
    parameter int MARGIN   = 8,    // codes inside a located edge where its sweep starts
    parameter int PASSES   = 8,    // tracking passes before the eye counts as lost
    parameter int STRADDLE = 6     // codes an eye spans on each side of the bit-6 carry to move up a code
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [2:0]  command,
    input  logic [7:0]  pins,
    input  logic [7:0]  seek,
    input  logic [7:0]  seek_code,

    input  logic [63:0] word,
    input  logic [7:0]  word_error,

    output logic [63:0] code,
    output logic [7:0]  locked,
    output logic        busy,
    output logic [7:0]  fail,
    output logic        moved,
    output logic        off_line,
    output logic [7:0]  skipped,
    output logic [3:0]  passes
);

    // ------------------------------------------------------------------------
    // Commands, steps and jobs
    // ------------------------------------------------------------------------

    localparam logic [2:0] RUN_COARSE = 3'd1;
    localparam logic [2:0] RUN_FULL   = 3'd2;
    localparam logic [2:0] RUN_AGAIN  = 3'd3;
    localparam logic [2:0] RUN_TRACK  = 3'd4;

    typedef enum logic [3:0] {
        IDLE, HOME, COARSE_SWEEP, PRBS_SWEEP, SETTLE, LOCK, LEFT_BASE, LEFT_SWEEP,
        RIGHT_BASE, RIGHT_SWEEP, CENTRE, PASS_END
    } state_t;

    typedef enum logic [2:0] {
        JOB_COARSE, JOB_HOME, JOB_CENTRE, JOB_LEFT_BASE, JOB_RIGHT_BASE, JOB_TRACK_CENTRE
    } job_t;

    localparam logic [5:0] OBSERVE_FROM = 6'(PIPELINE);
    localparam logic [5:0] WINDOW_OPEN  = 6'(PIPELINE + 1);
    localparam logic [5:0] WINDOW_LAST  = 6'(PIPELINE);
    localparam logic [5:0] DWELL_LAST   = 6'(DWELL - 1);
    localparam logic [5:0] LOCK_FROM    = 6'(PIPELINE + 2);
    localparam logic [5:0] LOCK_LAST    = 6'(PIPELINE + 1 + DWELL);

    // ------------------------------------------------------------------------
    // Common state
    // ------------------------------------------------------------------------

    state_t     state;
    state_t     after_settle;
    logic [2:0] run;
    logic [7:0] group;
    job_t       job;

    logic       prbs;
    logic       pace;
    logic [3:0] fill;
    logic [7:0] observed;
    logic [7:0] observed_last;
    logic [5:0] timer;
    logic [1:0] attempts;
    logic [7:0] swept;
    logic [3:0] settle_clocks;

    logic [5:0] coarse_quarter;
    logic [7:0] track_width;
    logic [5:0] track_quarter;

    assign track_quarter = track_width[7:2];

    logic       step_now;
    logic       sweeping_codes;
    logic       observing;
    logic       observed_early;
    logic       sweep_end;
    logic       edge_sweep;
    logic       right_side;
    logic       window_end;
    logic       bounded;
    logic       reach_out;
    logic       started;
    logic       step_time;
    logic       window_open;
    logic       walk_enable;
    logic       lock_open;
    logic       lock_check;
    logic       lock_end;
    logic [7:0] command_pins;
    logic [7:0] queue;
    logic [7:0] follow_start;
    logic [7:0] sweep_start;
    logic [7:0] unlock;
    logic [7:0] start_pins;
    logic       abort;

    logic [7:0]  following;
    logic [7:0]  walking;
    logic [7:0]  sweeping;
    logic [7:0]  lock_bad;
    logic        at_end;
    logic [7:0]  moved_now;
    logic [7:0]  off_line_now;
    logic [7:0]  at_end_now;
    logic [7:0]  lost_low;
    logic [7:0]  lost_high;
    logic [7:0]  queued;
    logic [7:0]  open_jobs;
    logic [7:0][7:0] low_all;
    logic [7:0][7:0] high_all;

    assign busy           = state != IDLE || walking != 8'd0 || open_jobs != 8'd0;
    assign step_now       = !prbs || pace;
    assign sweeping_codes = (state == COARSE_SWEEP || state == PRBS_SWEEP) && step_now;
    assign observing      = (state == COARSE_SWEEP || state == PRBS_SWEEP) && fill == 4'(PIPELINE);
    assign observed_early = prbs && observed < {3'd0, coarse_quarter[5:1]};
    assign sweep_end      = observing && observed == 8'd255;
    assign edge_sweep     = state == LEFT_SWEEP || state == RIGHT_SWEEP;
    assign right_side     = state == RIGHT_SWEEP;
    assign step_time      = edge_sweep && started && timer == 6'd0;
    assign window_open    = edge_sweep && timer == WINDOW_OPEN;
    assign window_end     = edge_sweep && started && timer == WINDOW_LAST;
    assign bounded        = run == RUN_TRACK;
    assign walk_enable    = state == IDLE || state == SETTLE || state == COARSE_SWEEP
                         || state == PRBS_SWEEP;
    assign lock_open      = state == LOCK && timer == OBSERVE_FROM;
    assign lock_check     = state == LOCK && timer >= LOCK_FROM;
    assign lock_end       = state == LOCK && timer == LOCK_LAST;
    assign command_pins   = command == RUN_COARSE ? 8'hFF : pins;
    assign start_pins     = state == IDLE && command != 3'd0 ? command_pins : 8'd0;
    assign abort          = seek != 8'd0 && state != IDLE;

    // An edge sweep is held to its window when tracking. The first search
    // runs to the line's end, and the second, after Vref, keeps each edge
    // within a quarter of the 1100 eye of the first.
    always_comb begin
        case (run)
            RUN_TRACK: reach_out = swept == {1'b0, track_quarter, 1'b0};
            RUN_AGAIN: reach_out = swept == 8'(MARGIN) + {2'b00, coarse_quarter};
            default:   reach_out = 1'b0;
        endcase
    end

    // ------------------------------------------------------------------------
    // Shared centre unit
    // ------------------------------------------------------------------------
    // Queued pins are served in turn, one a clock: the pin's edges are read
    // and summed into a register, from which the pin's target is written.
    // One adder serves every job.

    logic [2:0]  scan;
    logic [7:0]  read_low, read_high;
    logic        centre_job;
    logic        across;
    logic        from_high;
    logic        negate;
    logic [7:0]  first_term;
    logic [7:0]  second_term;
    logic [9:0]  total;
    logic [9:0]  value;

    logic        sum_valid;
    logic [2:0]  sum_pin;
    job_t        sum_job;
    logic [9:0]  sum_value;
    logic [7:0]  sum_width;
    logic        sum_no_eye;
    logic        sum_across;
    logic [6:0]  coarse_new;
    logic [7:0]  write_target;
    logic        write_off_line;

    assign read_low        = low_all[scan];
    assign read_high       = high_all[scan];
    assign value           = centre_job ? {1'b0, total[9:1]} : total;

    // The delay step rises by about a sixth at the carry into bit 6, so an
    // eye that spans it has its middle in time above its middle code.
    assign across          = centre_job && read_low <= 8'(64 - STRADDLE)
                          && read_high >= 8'(64 + STRADDLE);

    always_comb begin
        centre_job  = job == JOB_COARSE || job == JOB_CENTRE
                   || job == JOB_TRACK_CENTRE && !lost_low[scan] && !lost_high[scan];
        from_high   = job == JOB_RIGHT_BASE || job == JOB_TRACK_CENTRE && lost_low[scan];
        negate      = from_high;
        first_term  = job == JOB_HOME ? 8'd0 : from_high ? read_high : read_low;
        if (centre_job)
            second_term = read_high;
        else if (job == JOB_TRACK_CENTRE)
            second_term = {1'b0, track_width[7:1]};
        else if (job == JOB_HOME)
            second_term = 8'd0;
        else
            second_term = bounded ? {2'b00, track_quarter} : 8'(MARGIN);
        // The carry completes a negated term, and in a centre it rounds the
        // half code up.
        total = {2'b00, first_term} + ({2'b00, second_term} ^ {10{negate}})
              + {9'd0, negate || centre_job};
    end

    // bit 9 marks a sum below code 0, bit 8 one above code 255
    assign write_off_line = sum_value[9] || sum_value[8];
    assign write_target   = sum_value[9] ? 8'd0 : sum_value[8] ? 8'd255
                          : sum_value[7:0] + {7'd0, sum_across};
    assign coarse_new     = 7'(sum_width >> 2);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            scan       <= 3'd0;
            sum_valid  <= 1'b0;
            sum_pin    <= 3'd0;
            sum_job    <= JOB_CENTRE;
            sum_value  <= 10'd0;
            sum_across <= 1'b0;
            sum_width  <= 8'd0;
            sum_no_eye <= 1'b0;
        end else begin
            scan       <= scan + 3'd1;
            sum_valid  <= queued[scan] && !abort;
            sum_pin    <= scan;
            sum_job    <= job;
            sum_value  <= value;
            sum_across <= across;
            sum_width  <= read_high - read_low;
            sum_no_eye <= job == JOB_TRACK_CENTRE && lost_low[scan] && lost_high[scan];
        end
    end

    // ------------------------------------------------------------------------
    // Per-bit state
    // ------------------------------------------------------------------------

    for (genvar pin = 0; pin < 8; pin++) begin : bit_state
        logic [7:0] bit_word;
        logic       rotation;
        logic       good;
        logic       writing;
        logic       clean;
        logic       at_line_end;
        logic       step;
        logic       step_down;
        logic       found;
        logic       run_start;
        logic       window_edge;

        logic [7:0] code_bit, target, low, high;
        logic       follow, seen_bad, in_run, early;
        logic       sweep, pinned, first, bad, job_open;
        logic [1:0] previous_index;
        logic       previous_rotation;
        logic [$clog2(MIN_EYE):0] run_fill;
        logic       run_long;

        // A 1100 word is good when it is a rotation of the pattern equal to
        // the word before it; the two low bits tell the rotations apart.
        assign bit_word = word[8*pin +: 8];
        assign rotation = bit_word == 8'h33 || bit_word == 8'h66 ||
                          bit_word == 8'hCC || bit_word == 8'h99;
        assign good     = prbs ? !word_error[pin]
                               : rotation && previous_rotation
                                 && bit_word[1:0] == previous_index;
        assign writing  = sum_valid && sum_pin == 3'(pin);

        // sweep from code 0
        assign run_start = follow && observing && good && seen_bad && !in_run;
        assign run_long  = run_fill[$clog2(MIN_EYE)];
        assign found     = follow && observing && !good && in_run && run_long && !early;

        // edge sweep decisions at the end of each window
        assign clean       = !bad && !word_error[pin];
        assign at_line_end = right_side ? code_bit == 8'd255 : code_bit == 8'd0;
        assign window_edge = window_end && sweep && (clean || first);

        // one step a clock: with the sweep, across an edge sweep, or to the
        // target
        always_comb begin
            if (follow) begin
                step      = sweeping_codes && code_bit != 8'd255;
                step_down = 1'b0;
            end else if (sweep) begin
                step      = step_time && !at_line_end;
                step_down = !right_side;
            end else begin
                step      = walk_enable && !job_open && code_bit != target;
                step_down = code_bit > target;
            end
        end

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)    code_bit <= 8'd0;
            else if (step) code_bit <= code_bit + (step_down ? 8'hFF : 8'h01);
        end

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)       target <= 8'd0;
            else if (seek[pin]) target <= seek_code;
            else if (writing)   target <= write_target;
        end

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)                                 low <= 8'd0;
            else if (run_start)                         low <= observed;
            else if (window_edge && !right_side)        low <= code_bit;
        end

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)                                 high <= 8'd0;
            else if (found)                             high <= observed_last;
            else if (window_edge && right_side)         high <= code_bit;
        end

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                follow            <= 1'b0;
                seen_bad          <= 1'b0;
                in_run            <= 1'b0;
                early             <= 1'b0;
                run_fill          <= '0;
                sweep             <= 1'b0;
                pinned            <= 1'b0;
                first             <= 1'b0;
                bad               <= 1'b0;
                job_open          <= 1'b0;
                queued[pin]       <= 1'b0;
                previous_index    <= 2'd0;
                previous_rotation <= 1'b0;
                locked[pin]       <= 1'b0;
                fail[pin]         <= 1'b0;
                skipped[pin]      <= 1'b0;
                lost_low[pin]     <= 1'b0;
                lost_high[pin]    <= 1'b0;
            end else begin
                previous_index    <= bit_word[1:0];
                previous_rotation <= rotation;

                if (start_pins[pin]) begin
                    fail[pin]     <= 1'b0;
                end

                // ------------------------------------------------------------
                // Sweep from code 0
                // ------------------------------------------------------------
                // An eye counts only if a bad code came before it, so a run
                // that already holds code 0 is passed over for the next one.
                // The PRBS sweep also passes over a run that starts less than
                // an eighth of the 1100 eye above code 0, because such an edge
                // can fail only now and then at code 0.
                if (follow_start[pin]) begin
                    follow       <= 1'b1;
                    seen_bad     <= 1'b0;
                    in_run       <= 1'b0;
                    skipped[pin] <= 1'b0;
                end else if (follow && observing) begin
                    if (run_start) begin
                        in_run     <= 1'b1;
                        early      <= observed_early;
                        run_fill   <= {{$clog2(MIN_EYE){1'b0}}, step_now};
                    end else if (good && in_run && step_now && !run_long) begin
                        run_fill   <= run_fill + 1'b1;
                    end
                    if (!good) begin
                        seen_bad <= 1'b1;
                        in_run   <= 1'b0;
                        if (!seen_bad && observed != 8'd0 || in_run && run_long && early)
                            skipped[pin] <= 1'b1;
                    end
                    if (found || sweep_end) follow <= 1'b0;
                    if (sweep_end && !found) fail[pin] <= 1'b1;
                end

                // ------------------------------------------------------------
                // Checker lock
                // ------------------------------------------------------------
                if (lock_open && group[pin] && !fail[pin]) locked[pin] <= 1'b1;
                if (lock_check && group[pin] && word_error[pin]) locked[pin] <= 1'b0;
                if (unlock[pin]) locked[pin] <= 1'b0;
                if (lock_end && lock_bad[pin] && attempts == 2'd3) fail[pin] <= 1'b1;

                // ------------------------------------------------------------
                // Edge sweep
                // ------------------------------------------------------------
                // The code steps outward once a dwell while the window of the
                // code before is still being watched, so each window is
                // judged one step later and every edge is recorded one step
                // outward of the last clean code. Both edges carry the same
                // offset, which the centre and the width cancel. A first
                // window that is not clean is taken as the edge, so that a
                // located edge more than the margin off still leaves the
                // bit inside its eye; in tracking that edge lies at the end
                // of its window, and a later pass goes on from there.
                if (state == LOCK && timer == 6'd0 || sweep_start[pin])
                    bad <= 1'b0;
                else if (sweep && window_open)
                    bad <= word_error[pin];
                else if ((lock_check || sweep) && word_error[pin])
                    bad <= 1'b1;

                if (sweep_start[pin]) begin
                    sweep  <= 1'b1;
                    pinned <= 1'b0;
                    first  <= 1'b1;
                    if (right_side) lost_high[pin] <= 1'b0;
                    else            lost_low[pin]  <= 1'b0;
                end else if (sweep && step_time && at_line_end) begin
                    pinned <= 1'b1;
                end

                if (sweep && window_end) begin
                    first <= 1'b0;
                    if (!clean || pinned || reach_out) sweep <= 1'b0;
                    if (clean && pinned) begin
                        if (right_side) lost_high[pin] <= 1'b1;
                        else            lost_low[pin]  <= 1'b1;
                        if (!bounded) fail[pin] <= 1'b1;
                    end else if (clean && reach_out && !bounded) begin
                        fail[pin] <= 1'b1;
                    end
                end

                if (state == PASS_END) begin
                    if (passes == 4'(PASSES) && at_end && group[pin]) fail[pin] <= 1'b1;
                end

                // ------------------------------------------------------------
                // Shared unit
                // ------------------------------------------------------------
                if (queue[pin] || found) begin
                    queued[pin] <= 1'b1;
                    job_open    <= 1'b1;
                end
                if (queued[pin] && scan == 3'(pin)) queued[pin] <= 1'b0;
                if (writing) begin
                    job_open <= 1'b0;
                    if (sum_job == JOB_TRACK_CENTRE && (write_off_line || sum_no_eye))
                        fail[pin] <= 1'b1;
                end

                // a seek ends any search in progress
                if (abort) begin
                    follow      <= 1'b0;
                    sweep       <= 1'b0;
                    job_open    <= 1'b0;
                    queued[pin] <= 1'b0;
                    locked[pin] <= 1'b0;
                end
            end
        end

        assign code[8*pin +: 8]    = code_bit;
        assign low_all[pin]        = low;
        assign high_all[pin]       = high;
        assign following[pin]      = follow;
        assign walking[pin]        = code_bit != target && !follow && !sweep;
        assign sweeping[pin]       = sweep;
        assign lock_bad[pin]       = group[pin] && !fail[pin] && (bad || word_error[pin]);
        assign open_jobs[pin]      = job_open;
        assign moved_now[pin]      = sweep && window_end && !bounded && clean && !pinned && reach_out;
        assign at_end_now[pin]     = sweep && window_end && bounded
                                  && (clean && !pinned && reach_out || !clean && first);
        assign off_line_now[pin]   = writing && sum_job == JOB_TRACK_CENTRE && write_off_line;
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    // single-clock requests to the bits
    always_comb begin
        queue        = 8'd0;
        follow_start = 8'd0;
        sweep_start  = 8'd0;
        unlock       = 8'd0;
        case (state)
            IDLE:         follow_start = command == RUN_COARSE ? 8'hFF : 8'd0;
            HOME,
            LEFT_BASE,
            RIGHT_BASE,
            CENTRE:       queue = group & ~fail;
            SETTLE:       if (settle_clocks == 4'(PIPELINE) && walking == 8'd0
                              && open_jobs == 8'd0) begin
                              if (after_settle == PRBS_SWEEP)
                                  follow_start = group;
                              if (after_settle == LEFT_SWEEP || after_settle == RIGHT_SWEEP)
                                  sweep_start = group & ~fail;
                          end
            default:      ;
        endcase
        if (state == CENTRE || state == LOCK && lock_end && attempts == 2'd3 && lock_bad != 8'd0)
            unlock = group;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            after_settle   <= IDLE;
            run            <= 3'd0;
            group          <= 8'd0;
            job            <= JOB_CENTRE;
            prbs           <= 1'b0;
            pace           <= 1'b0;
            fill           <= 4'd0;
            observed       <= 8'd0;
            observed_last  <= 8'd0;
            timer          <= 6'd0;
            attempts       <= 2'd0;
            swept          <= 8'd0;
            started        <= 1'b0;
            settle_clocks  <= 4'd0;
            coarse_quarter <= 6'd63;
            track_width    <= 8'd255;
            passes         <= 4'd0;
            moved          <= 1'b0;
            off_line       <= 1'b0;
            at_end         <= 1'b0;
        end else begin
            // Causes of the present run, for the sequencer's error code.
            // off_line holds over both groups of a tracking.
            if (state == IDLE && command != 3'd0) moved <= 1'b0;
            else if (moved_now != 8'd0)           moved <= 1'b1;
            if (state == IDLE && command != 3'd0 && command != RUN_TRACK || state == IDLE
                && command == RUN_TRACK && pins[0])
                off_line <= 1'b0;
            else if (off_line_now != 8'd0)
                off_line <= 1'b1;
            if (state == PASS_END || state == IDLE) at_end <= 1'b0;
            else if (at_end_now != 8'd0)            at_end <= 1'b1;

            // quarters of the narrowest eyes, 1100 and trained
            if (sum_valid && sum_job == JOB_COARSE && coarse_new < {1'b0, coarse_quarter})
                coarse_quarter <= coarse_new[5:0];
            if (sum_valid && sum_job == JOB_CENTRE && run == RUN_AGAIN
                && sum_width < track_width)
                track_width <= sum_width;

            if (state == COARSE_SWEEP || state == PRBS_SWEEP) begin
                pace <= ~pace;
                if (fill != 4'(PIPELINE)) begin
                    fill <= fill + 4'd1;
                end else if (step_now) begin
                    observed      <= observed + 8'd1;
                    observed_last <= observed;
                end
            end

            case (state)
                IDLE: begin
                    timer    <= 6'd0;
                    attempts <= 2'd0;
                    fill     <= 4'd0;
                    observed <= 8'd0;
                    pace     <= 1'b0;
                    if (command != 3'd0) begin
                        run   <= command;
                        group <= command_pins;
                    end
                    case (command)
                        RUN_COARSE: begin
                            coarse_quarter <= 6'd63;
                            track_width    <= 8'd255;
                            prbs           <= 1'b0;
                            job            <= JOB_COARSE;
                            state          <= COARSE_SWEEP;
                        end
                        RUN_FULL: begin
                            prbs  <= 1'b1;
                            job   <= JOB_HOME;
                            state <= HOME;
                        end
                        RUN_AGAIN: state <= LOCK;
                        RUN_TRACK: begin
                            passes <= 4'd1;
                            state  <= LOCK;
                        end
                        default: ;
                    endcase
                end

                // ------------------------------------------------------------
                // Sweeps from code 0
                // ------------------------------------------------------------
                // The codes climb from 0 together, one step a clock with the
                // 1100 pattern and one every two clocks with PRBS, and each
                // word is credited to the code PIPELINE clocks back. A pin
                // leaves the sweep at its first eye and walks to its middle
                // while the others go on.
                COARSE_SWEEP, PRBS_SWEEP: begin
                    if (fill == 4'(PIPELINE) && (following & group) == 8'd0) begin
                        if (state == COARSE_SWEEP) after_settle <= IDLE;
                        else                       after_settle <= LOCK;
                        settle_clocks <= 4'd0;
                        state         <= SETTLE;
                    end
                end

                // Every code has reached its target, and the words have
                // caught up with it.
                SETTLE: begin
                    timer    <= 6'd0;
                    attempts <= 2'd0;
                    swept    <= 8'd0;
                    if (walking != 8'd0 || open_jobs != 8'd0)
                        settle_clocks <= 4'd0;
                    else if (settle_clocks != 4'(PIPELINE))
                        settle_clocks <= settle_clocks + 4'd1;
                    else begin
                        state <= after_settle;
                        if (after_settle == PRBS_SWEEP) job <= JOB_CENTRE;
                    end
                end

                // ------------------------------------------------------------
                // Checker lock
                // ------------------------------------------------------------
                // The checkers lock at the present codes and must then stay
                // clean for a whole dwell. A pin whose lock was taken on a
                // wrong word tries again, up to four times.
                LOCK: begin
                    timer <= timer + 6'd1;
                    if (lock_end) begin
                        timer <= 6'd0;
                        if (lock_bad == 8'd0) begin
                            job   <= JOB_LEFT_BASE;
                            state <= LEFT_BASE;
                        end else if (attempts == 2'd3) begin
                            state <= IDLE;
                        end else begin
                            attempts <= attempts + 2'd1;
                        end
                    end
                end

                // ------------------------------------------------------------
                // Edges
                // ------------------------------------------------------------
                HOME, LEFT_BASE, RIGHT_BASE, CENTRE: begin
                    settle_clocks <= 4'd0;
                    state         <= SETTLE;
                    case (state)
                        HOME:       after_settle <= PRBS_SWEEP;
                        LEFT_BASE:  after_settle <= LEFT_SWEEP;
                        RIGHT_BASE: after_settle <= RIGHT_SWEEP;
                        default:    if (run == RUN_TRACK) after_settle <= PASS_END;
                                    else                  after_settle <= IDLE;
                    endcase
                end

                LEFT_SWEEP, RIGHT_SWEEP: begin
                    timer <= timer == DWELL_LAST ? 6'd0 : timer + 6'd1;
                    if (timer == DWELL_LAST) started <= 1'b1;
                    if (window_end) swept <= swept + 8'd1;
                    if (started && (sweeping & group) == 8'd0) begin
                        started <= 1'b0;
                        if (state == LEFT_SWEEP) begin
                            job   <= JOB_RIGHT_BASE;
                            state <= RIGHT_BASE;
                        end else begin
                            if (run == RUN_TRACK) job <= JOB_TRACK_CENTRE;
                            else                  job <= JOB_CENTRE;
                            state <= CENTRE;
                        end
                    end
                end

                // Passes repeat until no edge lies at the end of its window.
                PASS_END: begin
                    if (!at_end || (fail & group) != 8'd0) begin
                        state <= IDLE;
                    end else if (passes == 4'(PASSES)) begin
                        state <= IDLE;
                    end else begin
                        passes <= passes + 4'd1;
                        state  <= LOCK;
                    end
                end

                default: state <= IDLE;
            endcase

            if (abort) state <= IDLE;
        end
    end

endmodule
