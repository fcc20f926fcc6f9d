// ----------------------------------------------------------------------------
// regs.sv    register block of the slice
// ----------------------------------------------------------------------------

module regs #(
    parameter int LATENCY = 5
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [5:0]  address,
    input  logic        write,
    input  logic [7:0]  write_data,
    output logic [7:0]  read_data,

    output logic        start,
    output logic        track,
    output logic        prbs_mode,
    output logic        prbs_clear,
    output logic        vref_write,
    output logic        drv_pu_write,
    output logic        drv_pd_write,
    output logic [7:0]  deskew_write,
    output logic [7:0]  write_value,

    input  logic        busy,
    input  logic        done,
    input  logic        failed,
    input  logic        timed_out,
    input  logic        margin_low,
    input  logic [3:0]  step,
    input  logic [7:0]  error_code,
    input  logic [7:0]  error_pins,
    input  logic [7:0]  first_eye_skipped,
    input  logic [3:0]  track_passes,
    input  logic [5:0]  vref_code,
    input  logic [5:0]  drv_pu,
    input  logic [5:0]  drv_pd,
    input  logic [63:0] deskew_code,
    input  logic [23:0] slip,
    input  logic [15:0] prbs_errors,
    input  logic [31:0] prbs_bits
);

    localparam logic [5:0] CONTROL       = 6'h00;
    localparam logic [5:0] STATUS        = 6'h01;
    localparam logic [5:0] STEP          = 6'h02;
    localparam logic [5:0] ERROR_CODE    = 6'h03;
    localparam logic [5:0] ERROR_PINS    = 6'h04;
    localparam logic [5:0] EYE_SKIPPED   = 6'h05;
    localparam logic [5:0] LATENCY_WORDS = 6'h06;
    localparam logic [5:0] VREF          = 6'h07;
    localparam logic [5:0] DRV_PU        = 6'h08;
    localparam logic [5:0] DRV_PD        = 6'h09;
    localparam logic [5:0] PRBS_BITS     = 6'h0A;   // four bytes, low first
    localparam logic [5:0] PRBS_ERRORS   = 6'h0E;   // two bytes, low first
    localparam logic [5:0] DESKEW        = 6'h10;   // one a pin
    localparam logic [5:0] SLIP          = 6'h18;   // one a pin
    localparam logic [5:0] TRACK_PASSES  = 6'h20;

    logic [7:0] status;

    assign status = {2'b00, done && !prbs_mode, margin_low, timed_out, failed, done, busy};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start        <= 1'b0;
            track        <= 1'b0;
            prbs_mode    <= 1'b0;
            prbs_clear   <= 1'b0;
            vref_write   <= 1'b0;
            drv_pu_write <= 1'b0;
            drv_pd_write <= 1'b0;
            deskew_write <= 8'd0;
            write_value  <= 8'd0;
            read_data    <= 8'd0;
        end else begin
            start        <= write && address == CONTROL && write_data[0];
            track        <= write && address == CONTROL && write_data[1];
            prbs_clear   <= write && address == CONTROL && write_data[3];
            vref_write   <= write && address == VREF;
            drv_pu_write <= write && address == DRV_PU;
            drv_pd_write <= write && address == DRV_PD;
            for (int pin = 0; pin < 8; pin++)
                deskew_write[pin] <= write && address == DESKEW + 6'(pin);
            write_value <= write_data;
            if (write && address == CONTROL) prbs_mode <= write_data[2];

            case (address)
                CONTROL:         read_data <= {5'd0, prbs_mode, 2'd0};
                STATUS:          read_data <= status;
                STEP:            read_data <= {4'd0, step};
                ERROR_CODE:      read_data <= error_code;
                ERROR_PINS:      read_data <= error_pins;
                EYE_SKIPPED:     read_data <= first_eye_skipped;
                LATENCY_WORDS:   read_data <= 8'(LATENCY);
                VREF:            read_data <= {2'd0, vref_code};
                DRV_PU:          read_data <= {2'd0, drv_pu};
                DRV_PD:          read_data <= {2'd0, drv_pd};
                PRBS_BITS:       read_data <= prbs_bits[7:0];
                PRBS_BITS + 1:   read_data <= prbs_bits[15:8];
                PRBS_BITS + 2:   read_data <= prbs_bits[23:16];
                PRBS_BITS + 3:   read_data <= prbs_bits[31:24];
                PRBS_ERRORS:     read_data <= prbs_errors[7:0];
                PRBS_ERRORS + 1: read_data <= prbs_errors[15:8];
                TRACK_PASSES:    read_data <= {4'd0, track_passes};
                default: begin
                    if (address >= DESKEW && address < SLIP)
                        read_data <= deskew_code[8*address[2:0] +: 8];
                    else if (address >= SLIP && address < SLIP + 6'd8)
                        read_data <= {5'd0, slip[3*address[2:0] +: 3]};
                    else
                        read_data <= 8'd0;
                end
            endcase
        end
    end

endmodule
