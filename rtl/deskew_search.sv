// ----------------------------------------------------------------------------
// deskew_search.sv    per-bit eye search and one-step code mover
// ----------------------------------------------------------------------------

module deskew_search #(
    parameter int PIPELINE = 7,    // clocks from a code step to the search seeing its words
    parameter int DWELL    = 16,   // words observed at one code near an eye edge
    parameter int MIN_EYE  = 8     // shortest run of 1100 codes taken as an eye
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       seek,
    input  logic [7:0] target,
    input  logic       coarse,
    input  logic       fine,
    input  logic       limited,
    input  logic       track,

    input  logic [7:0] word,
    input  logic       word_error,

    output logic [7:0] code,
    output logic       locked,
    output logic       busy,
    output logic       fail,
    output logic       moved,
    output logic       first_eye_skipped
);

    typedef enum logic [3:0] {
        IDLE, SEEK, SWEEP, TO_ZERO, LOCK,
        LEFT_FAST, LEFT_BACK, LEFT_DWELL,
        RIGHT_FAST, RIGHT_BACK, RIGHT_DWELL
    } state_t;

    localparam int BACKOFF = PIPELINE - 2;
    localparam logic [5:0] OBSERVE_FROM = 6'(PIPELINE);
    localparam logic [5:0] RIGHT_FROM   = 6'(PIPELINE + MIN_EYE);
    localparam logic [5:0] OBSERVE_LAST = 6'(PIPELINE + DWELL - 1);
    localparam logic [5:0] LOCK_FROM    = 6'(PIPELINE + 2);
    localparam logic [5:0] LOCK_LAST    = 6'(PIPELINE + 1 + DWELL);

    state_t     state;
    logic [7:0] destination;
    logic       then_edges;
    logic [7:0] observed;
    logic [3:0] fill;
    logic [5:0] timer;
    logic [5:0] limit;
    logic [7:0] previous_word;
    logic       seen_bad;
    logic       in_window;
    logic [7:0] window_start;
    logic       prbs;
    logic       pace;
    logic [7:0] left;
    logic [7:0] start_code;
    logic [7:0] home;
    logic [7:0] trained;
    logic       tracking;
    logic [5:0] quarter;

    logic       rotation;
    logic       good;
    logic [7:0] window_width;
    logic [7:0] window_centre;
    logic       step_now;
    logic [7:0] centre_sum;
    logic [5:0] quarter_sum;
    logic [7:0] fine_centre;
    logic [7:0] shift;
    logic [5:0] eye_quarter;
    logic [5:0] reach;
    logic       centre_below;
    logic [8:0] window_low;
    logic [8:0] window_high;
    logic [7:0] nearest;
    logic       beyond;

    assign rotation = word == 8'h33 || word == 8'h66 || word == 8'hCC || word == 8'h99;
    assign good     = prbs ? !word_error : rotation && word == previous_word;
    assign step_now = !prbs || pace;
    assign busy     = state != IDLE;

    assign window_width  = observed - window_start;
    assign window_centre = 8'(({1'b0, window_start} + {1'b0, observed} - 9'd1) >> 1);
    assign centre_sum    = 8'(({1'b0, left} + {1'b0, code}) >> 1);
    assign quarter_sum   = 6'((code - left) >> 2);
    assign window_low    = {1'b0, start_code} - {3'b000, reach};
    assign window_high   = {1'b0, start_code} + {3'b000, reach};

    // ------------------------------------------------------------------------
    // Centre and tracking window
    // ------------------------------------------------------------------------
    // These sums are too deep for one word clock, so they run in three
    // register stages. They are read only at the end of a right dwell, when
    // code and left have been still for at least OBSERVE_LAST clocks, and
    // start_code, tracking and quarter for the whole search.
    //
    // A tracking window of a quarter of the 1100 eye in trained codes grows
    // in time when the line slows after training, so it is held to a quarter
    // of the eye just found as well. nearest is the code closest to the
    // centre inside the window about start_code.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_centre  <= 8'd0;
            eye_quarter  <= 6'd0;
            shift        <= 8'd0;
            reach        <= 6'd0;
            centre_below <= 1'b0;
            nearest      <= 8'd0;
            beyond       <= 1'b0;
        end else begin
            fine_centre  <= centre_sum;
            eye_quarter  <= quarter_sum;

            shift        <= fine_centre > start_code ? fine_centre - start_code
                                                     : start_code - fine_centre;
            reach        <= tracking && eye_quarter < quarter ? eye_quarter : quarter;
            centre_below <= fine_centre < start_code;

            nearest      <= centre_below ? (window_low[8] ? 8'd0 : window_low[7:0])
                                         : (window_high[8] ? 8'd255 : window_high[7:0]);
            beyond       <= shift > {2'b00, reach};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state             <= IDLE;
            code              <= 8'd0;
            locked            <= 1'b0;
            destination       <= 8'd0;
            then_edges        <= 1'b0;
            observed          <= 8'd0;
            fill              <= 4'd0;
            timer             <= 6'd0;
            limit             <= 6'd0;
            previous_word     <= 8'd0;
            seen_bad          <= 1'b0;
            in_window         <= 1'b0;
            window_start      <= 8'd0;
            prbs              <= 1'b0;
            pace              <= 1'b0;
            left              <= 8'd0;
            start_code        <= 8'd0;
            home              <= 8'd0;
            trained           <= 8'd0;
            tracking          <= 1'b0;
            quarter           <= 6'd0;
            fail              <= 1'b0;
            moved             <= 1'b0;
            first_eye_skipped <= 1'b0;
        end else begin
            previous_word <= word;

            case (state)
                IDLE: begin
                    timer <= 6'd0;
                    limit <= 6'd0;
                    if (seek) begin
                        destination <= target;
                        then_edges  <= 1'b0;
                        state       <= SEEK;
                    end else if (coarse) begin
                        fail              <= 1'b0;
                        moved             <= 1'b0;
                        first_eye_skipped <= 1'b0;
                        prbs              <= 1'b0;
                        state             <= SWEEP;
                    end else if (fine) begin
                        // A tracking search is held to the window about the
                        // trained code, not the present one, so that
                        // repeated tracking cannot walk a bit out of its eye.
                        fail       <= 1'b0;
                        moved      <= 1'b0;
                        start_code <= limited && track ? trained : code;
                        home       <= code;
                        tracking   <= limited && track;
                        prbs       <= 1'b1;
                        if (limited) begin
                            state <= LOCK;
                        end else begin
                            first_eye_skipped <= 1'b0;
                            state             <= TO_ZERO;
                        end
                    end

                    seen_bad          <= 1'b0;
                    in_window         <= 1'b0;
                    observed          <= 8'd0;
                    fill              <= 4'd0;
                    pace              <= 1'b0;
                end

                SEEK: begin
                    if (seek)                    destination <= target;
                    if (code < destination)      code <= code + 8'd1;
                    else if (code > destination) code <= code - 8'd1;
                    else if (then_edges) begin
                        then_edges <= 1'b0;
                        timer      <= 6'd0;
                        limit      <= 6'd0;
                        state      <= LOCK;
                    end else if (!seek) begin
                        state <= IDLE;
                    end
                end

                // --------------------------------------------------------------
                // Sweeps from code 0
                // --------------------------------------------------------------
                // The code climbs from 0, one step a clock with the 1100
                // pattern and one every two clocks with PRBS, and each word
                // is credited to the code PIPELINE clocks back. With 1100 a
                // good word is a rotation of the pattern equal to the word
                // before it; with PRBS it is a word without checker errors.
                // An eye counts only if a bad code came before it, so a
                // window that already holds code 0 is passed over for the
                // next one. The PRBS sweep, run with the neighbours quiet,
                // decides the eye, because the 1100 pattern is the same on
                // every pin and its crosstalk moves the eye.
                //
                // The PRBS sweep also passes over an eye whose left edge lies
                // less than an eighth of the 1100 eye above code 0. Such an
                // edge can fail only now and then at code 0, and a later edge
                // search could then walk to code 0 without finding it. The
                // guard is kept small because the next eye must still end
                // below code 255 at ff_cold, where one UI spans the most
                // codes.
                SWEEP: begin
                    pace <= ~pace;
                    if (step_now && code != 8'd255) code <= code + 8'd1;
                    if (fill != 4'(PIPELINE))        fill <= fill + 4'd1;
                    else if (step_now)               observed <= observed + 8'd1;

                    if (good) begin
                        if (seen_bad && !in_window) begin
                            in_window    <= 1'b1;
                            window_start <= observed;
                        end
                    end else begin
                        seen_bad <= 1'b1;
                        if (!seen_bad && observed != 8'd0) first_eye_skipped <= 1'b1;
                        if (in_window) in_window <= 1'b0;
                    end

                    if (!good && in_window && window_width >= 8'(MIN_EYE)) begin
                        if (prbs && window_start < {3'b000, quarter[5:1]}) begin
                            first_eye_skipped <= 1'b1;
                        end else begin
                            destination <= window_centre;
                            then_edges  <= prbs;
                            if (!prbs) quarter <= window_width[7:2];
                            state       <= SEEK;
                        end
                    end else if (fill == 4'(PIPELINE) && observed == 8'd255) begin
                        fail  <= 1'b1;
                        state <= IDLE;
                    end
                end

                TO_ZERO: begin
                    if (code != 8'd0) begin
                        code <= code - 8'd1;
                    end else begin
                        timer <= timer + 6'd1;
                        if (timer == OBSERVE_FROM) state <= SWEEP;
                    end
                end

                // --------------------------------------------------------------
                // PRBS edge search
                // --------------------------------------------------------------
                // The checker locks at the starting code and must then stay
                // clean for a whole dwell; a lock taken on a wrong word is
                // dropped and taken again, up to four times.
                LOCK: begin
                    timer <= timer + 6'd1;
                    if (timer == OBSERVE_FROM) locked <= 1'b1;
                    if (timer >= LOCK_FROM && word_error) begin
                        locked <= 1'b0;
                        timer  <= 6'd0;
                        limit  <= limit + 6'd1;
                        if (limit == 6'd3) begin
                            fail        <= 1'b1;
                            destination <= home;
                            then_edges  <= 1'b0;
                            state       <= SEEK;
                        end
                    end else if (timer == LOCK_LAST) begin
                        timer <= 6'd0;
                        limit <= 6'd0;
                        state <= LEFT_FAST;
                    end
                end


                // Each side is found fast, one step a clock until an error
                // shows, then the code backs off most of the pipeline
                // overshoot and walks in with a dwell at every code until a
                // whole dwell is clean. The fast walk to the right ignores
                // the words of its first MIN_EYE codes, because the left
                // edge found by one clean dwell can still fail now and then.
                //
                // A failed search walks the code back to where it started,
                // and a centre beyond the window to the nearest code inside
                // it, so that no bit is left sampling at an eye edge.
                LEFT_FAST: begin
                    timer <= timer == OBSERVE_FROM ? timer : timer + 6'd1;
                    if (word_error && timer == OBSERVE_FROM) begin
                        timer <= 6'd0;
                        state <= BACKOFF > 0 ? LEFT_BACK : LEFT_DWELL;
                    end else if (code != 8'd0) begin
                        code <= code - 8'd1;
                    end else begin
                        limit <= limit + 6'd1;
                        if (limit == OBSERVE_LAST) begin
                            fail        <= 1'b1;
                            destination <= home;
                            then_edges  <= 1'b0;
                            state       <= SEEK;
                        end
                    end
                end

                LEFT_BACK: begin
                    if (code != 8'd255) code <= code + 8'd1;
                    timer <= timer + 6'd1;
                    if (timer == 6'(BACKOFF - 1)) begin
                        timer <= 6'd0;
                        state <= LEFT_DWELL;
                    end
                end

                LEFT_DWELL: begin
                    timer <= timer + 6'd1;
                    if (timer >= OBSERVE_FROM && word_error) begin
                        timer <= 6'd0;
                        if (code == 8'd255) begin
                            fail        <= 1'b1;
                            destination <= home;
                            then_edges  <= 1'b0;
                            state       <= SEEK;
                        end else begin
                            code <= code + 8'd1;
                        end
                    end else if (timer == OBSERVE_LAST) begin
                        left  <= code;
                        timer <= 6'd0;
                        limit <= 6'd0;
                        state <= RIGHT_FAST;
                    end
                end

                RIGHT_FAST: begin
                    timer <= timer == RIGHT_FROM ? timer : timer + 6'd1;
                    if (word_error && timer == RIGHT_FROM) begin
                        timer <= 6'd0;
                        state <= BACKOFF > 0 ? RIGHT_BACK : RIGHT_DWELL;
                    end else if (code != 8'd255) begin
                        code <= code + 8'd1;
                    end else begin
                        limit <= limit + 6'd1;
                        if (limit == OBSERVE_LAST) begin
                            fail        <= 1'b1;
                            destination <= home;
                            then_edges  <= 1'b0;
                            state       <= SEEK;
                        end
                    end
                end

                RIGHT_BACK: begin
                    if (code > left + 8'd1) code <= code - 8'd1;
                    timer <= timer + 6'd1;
                    if (timer == 6'(BACKOFF - 1)) begin
                        timer <= 6'd0;
                        state <= RIGHT_DWELL;
                    end
                end

                RIGHT_DWELL: begin
                    timer <= timer + 6'd1;
                    if (timer >= OBSERVE_FROM && word_error) begin
                        timer <= 6'd0;
                        if (code <= left + 8'd1) begin
                            fail        <= 1'b1;
                            destination <= home;
                            then_edges  <= 1'b0;
                            state       <= SEEK;
                        end else begin
                            code <= code - 8'd1;
                        end
                    end else if (timer == OBSERVE_LAST) begin
                        locked      <= 1'b0;
                        then_edges  <= 1'b0;
                        state       <= SEEK;
                        if (limited && beyond) begin
                            fail        <= 1'b1;
                            moved       <= 1'b1;
                            destination <= nearest;
                        end else begin
                            destination <= fine_centre;
                            if (limited && !tracking) trained <= fine_centre;
                        end
                    end
                end

                default: state <= IDLE;
            endcase

            // a failed search leaves the checker unlocked
            if (fail) locked <= 1'b0;
        end
    end

endmodule
