// Calibration controller. Once bias_ok has been high for 64 cycles after
// reset, it checks that the comparator reads low at code 1 and high at code
// 63, runs a 6-bit SAR on the power-stage code (4 cycles a bit) and sets the
// driver code to that result plus OFFSET, raising cal_err and waiting again
// on a failed check, a driver code above 63 or bias_ok held low for 4096
// cycles. A 12-bit serial register port sets the interstage tank trim, reads
// the codes and status, overrides the codes and restarts the calibration.

`timescale 1ns/1ps

module cal_ctrl #(
    parameter OFFSET = 8,
    parameter logic [1:0] TRIM_RESET = 2'b10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       bias_ok,
    output logic [5:0] code_ps,
    output logic [5:0] code_drv,
    output logic       half_en,
    output logic       cal_done,
    output logic       cal_err,
    input  logic       reg_sel,
    input  logic       reg_din,
    output logic       reg_dout,
    output logic [1:0] trim_is
);

    localparam int WAIT_CYCLES = 64;
    localparam int HOLD_LIMIT = 4096;
    localparam int RESET_SYNC_CYCLES = 2;

    localparam logic [2:0] S_WAIT       = 3'd0;
    localparam logic [2:0] S_CHECK_LOW  = 3'd1;
    localparam logic [2:0] S_CHECK_HIGH = 3'd2;
    localparam logic [2:0] S_SEARCH     = 3'd3;
    localparam logic [2:0] S_SUM        = 3'd4;
    localparam logic [2:0] S_FINISH     = 3'd5;
    localparam logic [2:0] S_DONE       = 3'd6;
    localparam logic [2:0] S_HALT       = 3'd7;

    localparam logic [2:0] REG_CONTROL  = 3'd0;
    localparam logic [2:0] REG_TRIM     = 3'd1;
    localparam logic [2:0] REG_CODE_PS  = 3'd2;
    localparam logic [2:0] REG_CODE_DRV = 3'd3;
    localparam logic [2:0] REG_STATUS   = 3'd4;

    // Reset synchroniser
    // The wait counter starts at RESET_SYNC_CYCLES after reset, so the two
    // cycles spent here count towards the 64-cycle wait.
    logic [1:0] reset_pipe;
    logic       reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_sync_n = reset_pipe[1];

    // bias_ok synchroniser
    // It clears with rst_n, not with reset_sync_n, so it fills alongside the
    // reset synchroniser and a bias_ok that is already high costs no cycle.
    logic [1:0] bias_pipe;
    logic       bias_ready;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            bias_pipe <= 2'b00;
        else
            bias_pipe <= {bias_pipe[0], bias_ok};
    end

    assign bias_ready = bias_pipe[1];

    // Comparator synchroniser
    logic [1:0] cmp_pipe;
    logic       cmp_high;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            cmp_pipe <= 2'b00;
        else
            cmp_pipe <= {cmp_pipe[0], cmp};
    end

    assign cmp_high = cmp_pipe[1];

    // Register port
    // A frame is 12 bits, MSB first: write flag, 3-bit address, 8-bit data.
    // One frame is taken per reg_sel pulse, bits past the 12th are ignored,
    // and a frame cut short is dropped.
    logic [3:0]  frame_count;
    logic [10:0] frame_shift;
    logic [11:0] frame;
    logic [7:0]  read_shift;
    logic [2:0]  read_address;
    logic [7:0]  read_value;
    logic        write_strobe;
    logic        override;
    logic        recal;
    logic [1:0]  trim;
    logic [5:0]  override_ps;
    logic [5:0]  override_drv;

    assign frame = {frame_shift, reg_din};
    assign write_strobe = reg_sel && frame_count == 4'd11 && frame[11];
    assign read_address = frame[2:0];

    // Read data is loaded on the edge that takes in the last address bit,
    // so bit n of the register is on reg_dout at the edge that takes in
    // data bit n of the frame.
    always_comb begin
        case (read_address)
            REG_CONTROL:  read_value = {6'd0, override, 1'b0};
            REG_TRIM:     read_value = {6'd0, trim};
            REG_CODE_PS:  read_value = {2'd0, code_ps};
            REG_CODE_DRV: read_value = {2'd0, code_drv};
            REG_STATUS:   read_value = {4'd0, cmp_high, bias_ready, cal_err, cal_done};
            default:      read_value = 8'd0;
        endcase
    end

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            frame_count <= 4'd0;
            frame_shift <= 11'd0;
            read_shift  <= 8'd0;
        end else if (!reg_sel) begin
            frame_count <= 4'd0;
            read_shift  <= 8'd0;
        end else if (frame_count != 4'd12) begin
            frame_count <= frame_count + 4'd1;
            frame_shift <= frame[10:0];
            if (frame_count == 4'd3 && !frame[3])
                read_shift <= read_value;
            else
                read_shift <= {read_shift[6:0], 1'b0};
        end
    end

    assign reg_dout = read_shift[7];

    // Registers
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            override     <= 1'b0;
            recal        <= 1'b0;
            trim         <= TRIM_RESET;
            override_ps  <= 6'd0;
            override_drv <= 6'd0;
        end else begin
            recal <= write_strobe && frame[10:8] == REG_CONTROL && frame[0];
            if (write_strobe) begin
                case (frame[10:8])
                    REG_CONTROL:  override     <= frame[1];
                    REG_TRIM:     trim         <= frame[1:0];
                    REG_CODE_PS:  override_ps  <= frame[5:0];
                    REG_CODE_DRV: override_drv <= frame[5:0];
                    default: ;
                endcase
            end
        end
    end

    assign trim_is = trim;

    // Sequencer
    logic [2:0] state;
    logic [5:0] wait_count;
    logic [11:0] hold_count;
    logic [1:0] step_count;
    logic [5:0] trial_bit;
    logic [6:0] drv_sum;
    logic       step_end;

    assign step_end = (step_count == 2'd3);

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state      <= S_WAIT;
            wait_count <= 6'(RESET_SYNC_CYCLES);
            hold_count <= 12'd0;
            step_count <= 2'd0;
            trial_bit  <= 6'd0;
            drv_sum    <= 7'd0;
            code_ps    <= 6'd0;
            code_drv   <= 6'd0;
            half_en    <= 1'b0;
            cal_done   <= 1'b0;
            cal_err    <= 1'b0;
        end else if (override) begin
            state      <= S_HALT;
            step_count <= 2'd0;
            trial_bit  <= 6'd0;
            code_ps    <= override_ps;
            code_drv   <= override_drv;
            half_en    <= 1'b1;
            cal_done   <= 1'b1;
            cal_err    <= 1'b0;
        end else if (recal) begin
            // The write's own cycle counts as the first of the wait, so
            // cal_done comes 98 cycles after the frame as after reset.
            state      <= S_WAIT;
            wait_count <= 6'd1;
            hold_count <= 12'd0;
            step_count <= 2'd0;
            trial_bit  <= 6'd0;
            code_ps    <= 6'd0;
            code_drv   <= 6'd0;
            half_en    <= 1'b0;
            cal_done   <= 1'b0;
            cal_err    <= 1'b0;
        end else if (!bias_ready && state != S_DONE && state != S_HALT) begin
            // Wait from the start again, counting as after reset, so the
            // 64 cycles run from the bias_ok release. A missing reference
            // keeps bias_ok low, so a hold this long is flagged; the wait
            // goes on, and a later calibration clears cal_err.
            state      <= S_WAIT;
            wait_count <= 6'(RESET_SYNC_CYCLES);
            step_count <= 2'd0;
            trial_bit  <= 6'd0;
            code_ps    <= 6'd0;
            if (hold_count == 12'(HOLD_LIMIT - 1))
                cal_err <= 1'b1;
            else
                hold_count <= hold_count + 12'd1;
        end else begin
            // The step counter stops once done, so no flop toggles there.
            if (state != S_DONE)
                step_count <= step_count + 2'd1;

            case (state)
                S_WAIT: begin
                    wait_count <= wait_count + 6'd1;
                    if (wait_count == 6'(WAIT_CYCLES - 1)) begin
                        state      <= S_CHECK_LOW;
                        code_ps    <= 6'd1;
                        step_count <= 2'd0;
                    end
                end

                S_CHECK_LOW:
                    if (step_end) begin
                        if (cmp_high) begin
                            state      <= S_WAIT;
                            wait_count <= 6'd0;
                            code_ps    <= 6'd0;
                            cal_err    <= 1'b1;
                        end else begin
                            state   <= S_CHECK_HIGH;
                            code_ps <= 6'd63;
                        end
                    end

                S_CHECK_HIGH:
                    if (step_end) begin
                        if (!cmp_high) begin
                            state      <= S_WAIT;
                            wait_count <= 6'd0;
                            code_ps    <= 6'd0;
                            cal_err    <= 1'b1;
                        end else begin
                            state     <= S_SEARCH;
                            code_ps   <= 6'b100000;
                            trial_bit <= 6'b100000;
                        end
                    end

                // A high cmp means the replica current is above target, so
                // the trial bit is taken back before the next one is set.
                S_SEARCH:
                    if (step_end) begin
                        code_ps   <= (cmp_high ? code_ps & ~trial_bit : code_ps)
                                     | (trial_bit >> 1);
                        trial_bit <= trial_bit >> 1;
                        if (trial_bit[0])
                            state <= S_SUM;
                    end

                S_SUM: begin
                    drv_sum <= {1'b0, code_ps} + 7'(OFFSET);
                    state   <= S_FINISH;
                end

                S_FINISH:
                    if (drv_sum > 7'd63) begin
                        state      <= S_WAIT;
                        wait_count <= 6'd0;
                        code_ps    <= 6'd0;
                        cal_err    <= 1'b1;
                    end else begin
                        state    <= S_DONE;
                        code_drv <= drv_sum[5:0];
                        half_en  <= 1'b1;
                        cal_done <= 1'b1;
                        cal_err  <= 1'b0;
                    end

                // Left by clearing override, until a recal
                S_HALT: begin
                    code_ps  <= 6'd0;
                    code_drv <= 6'd0;
                    half_en  <= 1'b0;
                    cal_done <= 1'b0;
                end

                default: ;
            endcase
        end
    end

endmodule
