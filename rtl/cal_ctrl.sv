// Calibration controller. After reset, and once bias_ok has been high for 64
// cycles, it checks that the comparator reads low at code 1 and high at code
// 63, and then runs a 6-bit SAR on the power-stage code, one 4-cycle step a
// bit. The driver code is that result plus OFFSET, and a failed check or a
// driver code above 63 raises cal_err and starts again from the wait. A fall
// of bias_ok before cal_done sends it back to the wait with code 0 and leaves
// cal_err as it was; after cal_done bias_ok is ignored and the codes hold.

`timescale 1ns/1ps

module cal_ctrl #(
    parameter OFFSET = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    input  logic       bias_ok,
    output logic [5:0] code_ps,
    output logic [5:0] code_drv,
    output logic       half_en,
    output logic       cal_done,
    output logic       cal_err
);

    localparam int WAIT_CYCLES = 64;
    localparam int RESET_SYNC_CYCLES = 2;

    localparam logic [2:0] S_WAIT       = 3'd0;
    localparam logic [2:0] S_CHECK_LOW  = 3'd1;
    localparam logic [2:0] S_CHECK_HIGH = 3'd2;
    localparam logic [2:0] S_SEARCH     = 3'd3;
    localparam logic [2:0] S_SUM        = 3'd4;
    localparam logic [2:0] S_FINISH     = 3'd5;
    localparam logic [2:0] S_DONE       = 3'd6;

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

    // Sequencer
    logic [2:0] state;
    logic [5:0] wait_count;
    logic [1:0] step_count;
    logic [5:0] trial_bit;
    logic [6:0] drv_sum;
    logic       step_end;

    assign step_end = (step_count == 2'd3);

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state      <= S_WAIT;
            wait_count <= 6'(RESET_SYNC_CYCLES);
            step_count <= 2'd0;
            trial_bit  <= 6'd0;
            drv_sum    <= 7'd0;
            code_ps    <= 6'd0;
            code_drv   <= 6'd0;
            half_en    <= 1'b0;
            cal_done   <= 1'b0;
            cal_err    <= 1'b0;
        end else if (!bias_ready && state != S_DONE) begin
            // Wait from the start again, counting as after reset, so the
            // 64 cycles run from the bias_ok release.
            state      <= S_WAIT;
            wait_count <= 6'(RESET_SYNC_CYCLES);
            step_count <= 2'd0;
            trial_bit  <= 6'd0;
            code_ps    <= 6'd0;
        end else begin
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

                default: ;
            endcase
        end
    end

endmodule
