// ----------------------------------------------------------------------------
// zq_cal.sv    chopped SAR calibration of the driver codes
// ----------------------------------------------------------------------------

module zq_cal #(
    parameter int SETTLE  = 16,   // word clocks for the replica after a code change
    parameter int ANSWERS = 16    // comparator answers allowed for one decision
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       zq_out,

    output logic [5:0] zq_pu,
    output logic [5:0] zq_pd,
    output logic       zq_phase,
    output logic       zq_swap,
    output logic       zq_clk,

    output logic       done,
    output logic       fail,
    output logic [1:0] error,
    output logic [5:0] pu_code,
    output logic [5:0] pd_code
);

    localparam logic [1:0] ERROR_NONE     = 2'd0;
    localparam logic [1:0] ERROR_AT_END   = 2'd1;
    localparam logic [1:0] ERROR_UNDECIDED = 2'd2;

    typedef enum logic [2:0] {IDLE, SETTLING, FIRE, READ, GAP, DECIDE} state_t;

    state_t     state;
    logic [5:0] code;
    logic [5:0] trial;
    logic [2:0] bit_index;
    logic [5:0] swapped_code;
    logic [4:0] timer;
    logic [4:0] answers;
    logic       first_answer;
    logic       have_answer;
    logic       above;

    logic [5:0] run_code;
    logic [5:0] average;
    logic       keep;

    // phase 0: a high zq means the pull-up is too strong, so the trial bit
    // is cleared; phase 1: a high mid means the pull-down is too weak
    assign keep     = zq_phase ? above : ~above;
    assign run_code = keep ? trial : code;
    assign average  = 6'(({1'b0, swapped_code} + {1'b0, run_code} + 7'd1) >> 1);

    function automatic logic at_end(input logic [5:0] value);
        return value == 6'd0 || value == 6'd63;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            code         <= 6'd0;
            trial        <= 6'd0;
            bit_index    <= 3'd0;
            swapped_code <= 6'd0;
            timer        <= 5'd0;
            answers      <= 5'd0;
            first_answer <= 1'b0;
            have_answer  <= 1'b0;
            above        <= 1'b0;
            zq_pu        <= 6'd0;
            zq_pd        <= 6'd0;
            zq_phase     <= 1'b0;
            zq_swap      <= 1'b0;
            zq_clk       <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            error        <= ERROR_NONE;
            pu_code      <= 6'd0;
            pd_code      <= 6'd0;
        end else begin
            case (state)
                IDLE: if (start) begin
                    done      <= 1'b0;
                    fail      <= 1'b0;
                    error     <= ERROR_NONE;
                    zq_phase  <= 1'b0;
                    zq_swap   <= 1'b0;
                    code      <= 6'd0;
                    trial     <= 6'd32;
                    bit_index <= 3'd5;
                    zq_pu     <= 6'd32;
                    zq_pd     <= 6'd0;
                    timer     <= 5'd0;
                    state     <= SETTLING;
                end

                SETTLING: begin
                    timer <= timer + 5'd1;
                    if (timer == 5'(SETTLE - 1)) begin
                        answers     <= 5'd0;
                        have_answer <= 1'b0;
                        state       <= FIRE;
                    end
                end

                FIRE: begin
                    zq_clk <= 1'b1;
                    state  <= READ;
                end

                // two equal answers in a row make a decision
                READ: begin
                    zq_clk       <= 1'b0;
                    first_answer <= zq_out;
                    have_answer  <= 1'b1;
                    answers      <= answers + 5'd1;
                    if (have_answer && zq_out == first_answer) begin
                        above <= zq_out;
                        state <= DECIDE;
                    end else if (answers == 5'(ANSWERS - 1)) begin
                        fail  <= 1'b1;
                        error <= ERROR_UNDECIDED;
                        state <= IDLE;
                    end else begin
                        state <= GAP;
                    end
                end

                GAP: state <= FIRE;

                DECIDE: begin
                    timer <= 5'd0;
                    if (bit_index != 3'd0) begin
                        code      <= run_code;
                        trial     <= run_code | (6'd1 << (bit_index - 3'd1));
                        bit_index <= bit_index - 3'd1;
                        state     <= SETTLING;
                        if (zq_phase) zq_pd <= run_code | (6'd1 << (bit_index - 3'd1));
                        else          zq_pu <= run_code | (6'd1 << (bit_index - 3'd1));
                    end else if (!zq_swap) begin
                        swapped_code <= run_code;
                        zq_swap      <= 1'b1;
                        code         <= 6'd0;
                        trial        <= 6'd32;
                        bit_index    <= 3'd5;
                        state        <= SETTLING;
                        if (zq_phase) zq_pd <= 6'd32;
                        else          zq_pu <= 6'd32;
                    end else if (at_end(swapped_code) || at_end(run_code)) begin
                        fail  <= 1'b1;
                        error <= ERROR_AT_END;
                        state <= IDLE;
                    end else if (!zq_phase) begin
                        pu_code   <= average;
                        zq_pu     <= average;
                        zq_pd     <= 6'd32;
                        zq_phase  <= 1'b1;
                        zq_swap   <= 1'b0;
                        code      <= 6'd0;
                        trial     <= 6'd32;
                        bit_index <= 3'd5;
                        state     <= SETTLING;
                    end else begin
                        pd_code <= average;
                        done    <= 1'b1;
                        state   <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
