// Self-checking testbench of cal_ctrl with a behavioural replica and comparator

`timescale 1ns/1ps

module cal_ctrl_tb;

    localparam int DONE_CYCLE = 98;
    localparam int WAIT_CYCLES = 64;
    localparam int TRACE_CYCLES = 400;

    localparam int CMP_NORMAL = 0;
    localparam int CMP_STUCK_HIGH = 1;
    localparam int CMP_STUCK_LOW = 2;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic       bias_ok = 1'b1;
    logic [5:0] code_ps;
    logic [5:0] code_drv;
    logic       half_en;
    logic       cal_done;
    logic       cal_err;
    logic       reg_sel = 1'b0;
    logic       reg_din = 1'b0;
    logic       reg_dout;
    logic [1:0] trim_is;

    cal_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .cmp(cmp),
        .bias_ok(bias_ok),
        .code_ps(code_ps),
        .code_drv(code_drv),
        .half_en(half_en),
        .cal_done(cal_done),
        .cal_err(cal_err),
        .reg_sel(reg_sel),
        .reg_din(reg_din),
        .reg_dout(reg_dout),
        .trim_is(trim_is)
    );

    always #50 clk = ~clk;

    // Replica and comparator
    // The replica current is code_ps units and the target sits half a unit
    // above a whole code, so the SAR must land on that code. The 170 ns delay
    // stands for bias settling, which is only safe because the design waits
    // two cycles before sampling cmp.
    real target = 20.5;
    int  cmp_mode = CMP_NORMAL;
    logic cmp_now;

    always_comb begin
        case (cmp_mode)
            CMP_STUCK_HIGH: cmp_now = 1'b1;
            CMP_STUCK_LOW:  cmp_now = 1'b0;
            default:        cmp_now = (real'(code_ps) > target);
        endcase
    end

    assign #170 cmp = cmp_now;

    // Bookkeeping
    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL: %s", what);
        end
    endtask

    // Output trace, one entry per rising clock edge after reset release
    logic [5:0] trace_ps   [1:TRACE_CYCLES];
    logic [5:0] trace_drv  [1:TRACE_CYCLES];
    logic       trace_half [1:TRACE_CYCLES];
    logic       trace_done [1:TRACE_CYCLES];
    logic       trace_err  [1:TRACE_CYCLES];
    int         unknown_cycles;

    // Reduction XOR is X when any bit is X or Z. Icarus gets $isunknown of a
    // concatenation wrong, so it is not used here.
    function automatic bit outputs_known();
        return (^{code_ps, code_drv, half_en, cal_done, cal_err, reg_dout, trim_is}) !== 1'bx;
    endfunction

    // Record cycles first..last, sampled just after each rising edge.
    task automatic record(input int first, input int last);
        for (int cycle = first; cycle <= last; cycle++) begin
            @(posedge clk);
            #1;
            trace_ps[cycle]   = code_ps;
            trace_drv[cycle]  = code_drv;
            trace_half[cycle] = half_en;
            trace_done[cycle] = cal_done;
            trace_err[cycle]  = cal_err;
            if (!outputs_known())
                unknown_cycles++;
        end
    endtask

    function automatic int first_high_done(input int last);
        for (int cycle = 1; cycle <= last; cycle++)
            if (trace_done[cycle] === 1'b1)
                return cycle;
        return 0;
    endfunction

    function automatic int first_high_err(input int last);
        for (int cycle = 1; cycle <= last; cycle++)
            if (trace_err[cycle] === 1'b1)
                return cycle;
        return 0;
    endfunction

    // True when code_drv and half_en stay 0 over cycles first..last.
    function automatic bit driver_idle(input int first, input int last);
        for (int cycle = first; cycle <= last; cycle++)
            if (trace_drv[cycle] !== 6'd0 || trace_half[cycle] !== 1'b0)
                return 1'b0;
        return 1'b1;
    endfunction

    // Assert reset for a few cycles and release it between clock edges.
    // A release late in the low phase tests the count from reset release.
    task automatic restart(input real new_target, input int new_mode,
                           input bit late_release = 1'b0);
        @(negedge clk);
        #7 rst_n = 1'b0;
        target = new_target;
        cmp_mode = new_mode;
        unknown_cycles = 0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        if (late_release)
            #49;
        else
            #11;
        rst_n = 1'b1;
    endtask

    // Calibration that ends with cal_done
    task automatic expect_pass(input int code, input bit late_release = 1'b0);
        string name;
        int done_at;

        name = $sformatf("target %0d", code);
        if (late_release)
            name = {name, " with late release"};
        restart(code + 0.5, CMP_NORMAL, late_release);
        record(1, TRACE_CYCLES);

        done_at = first_high_done(TRACE_CYCLES);
        check(done_at == DONE_CYCLE,
              $sformatf("%s: cal_done at cycle %0d, expected %0d", name, done_at, DONE_CYCLE));
        check(trace_ps[DONE_CYCLE] == code,
              $sformatf("%s: code_ps %0d", name, trace_ps[DONE_CYCLE]));
        check(trace_drv[DONE_CYCLE] == code + dut.OFFSET,
              $sformatf("%s: code_drv %0d, expected %0d", name, trace_drv[DONE_CYCLE], code + dut.OFFSET));
        check(trace_half[DONE_CYCLE] === 1'b1, $sformatf("%s: half_en low after cal_done", name));
        check(first_high_err(TRACE_CYCLES) == 0, $sformatf("%s: cal_err raised", name));
        check(driver_idle(1, DONE_CYCLE - 1),
              $sformatf("%s: code_drv or half_en moved before cal_done", name));
        check(trace_ps[TRACE_CYCLES] == code && trace_drv[TRACE_CYCLES] == code + dut.OFFSET
              && trace_done[TRACE_CYCLES] === 1'b1 && trace_half[TRACE_CYCLES] === 1'b1,
              $sformatf("%s: codes did not hold after cal_done", name));
        check(unknown_cycles == 0, $sformatf("%s: X or Z on outputs in %0d cycles", name, unknown_cycles));
    endtask

    // Calibration whose driver code passes 63: cal_err and a new start
    task automatic expect_overflow(input int code);
        string name;
        int err_at;

        name = $sformatf("target %0d", code);
        restart(code + 0.5, CMP_NORMAL);
        record(1, TRACE_CYCLES);

        err_at = first_high_err(TRACE_CYCLES);
        check(trace_ps[DONE_CYCLE - 1] == code,
              $sformatf("%s: search found %0d", name, trace_ps[DONE_CYCLE - 1]));
        check(err_at == DONE_CYCLE,
              $sformatf("%s: cal_err at cycle %0d, expected %0d", name, err_at, DONE_CYCLE));
        check(first_high_done(TRACE_CYCLES) == 0, $sformatf("%s: cal_done rose", name));
        check(driver_idle(1, TRACE_CYCLES), $sformatf("%s: code_drv or half_en moved", name));
        check(trace_ps[DONE_CYCLE] == 0 && trace_ps[DONE_CYCLE + WAIT_CYCLES - 1] == 0
              && trace_ps[DONE_CYCLE + WAIT_CYCLES] == 1,
              $sformatf("%s: restart did not wait %0d cycles", name, WAIT_CYCLES));
        check(trace_err[2 * DONE_CYCLE] === 1'b1 && trace_ps[2 * DONE_CYCLE - 1] == code,
              $sformatf("%s: cal_err dropped or second search differs", name));
        check(unknown_cycles == 0, $sformatf("%s: X or Z on outputs in %0d cycles", name, unknown_cycles));
    endtask

    // A stuck comparator fails one of the end checks.
    task automatic expect_end_check_fail(input int mode, input int fail_cycle);
        string name;
        int err_at;
        bit held;

        name = (mode == CMP_STUCK_HIGH) ? "cmp stuck high" : "cmp stuck low";
        restart(20.5, mode);
        record(1, TRACE_CYCLES);

        err_at = first_high_err(TRACE_CYCLES);
        check(err_at == fail_cycle,
              $sformatf("%s: cal_err at cycle %0d, expected %0d", name, err_at, fail_cycle));
        held = 1'b1;
        for (int cycle = fail_cycle; cycle <= TRACE_CYCLES; cycle++)
            held &= (trace_err[cycle] === 1'b1);
        check(held, $sformatf("%s: cal_err dropped", name));
        check(trace_ps[fail_cycle] == 0 && trace_ps[fail_cycle + WAIT_CYCLES] == 1
              && trace_ps[fail_cycle + WAIT_CYCLES - 1] == 0,
              $sformatf("%s: restart did not wait %0d cycles", name, WAIT_CYCLES));
        check(first_high_done(TRACE_CYCLES) == 0 && driver_idle(1, TRACE_CYCLES),
              $sformatf("%s: driver enabled", name));
        check(unknown_cycles == 0, $sformatf("%s: X or Z on outputs in %0d cycles", name, unknown_cycles));
    endtask


    // bias_ok low from reset, then released at cycle ok_cycle: the wait and
    // the 98 cycles run from there, with no cal_err meanwhile.
    task automatic expect_held(input int code, input int ok_cycle);
        string name;
        int done_at;

        name = $sformatf("bias_ok released at cycle %0d", ok_cycle);
        bias_ok = 1'b0;
        restart(code + 0.5, CMP_NORMAL);
        record(1, ok_cycle);
        @(negedge clk);
        bias_ok = 1'b1;
        record(ok_cycle + 1, ok_cycle + DONE_CYCLE + 10);

        check(trace_ps[ok_cycle] == 0 && driver_idle(1, ok_cycle),
              $sformatf("%s: codes moved while held", name));
        check(first_high_err(ok_cycle + DONE_CYCLE + 10) == 0, $sformatf("%s: cal_err raised", name));
        done_at = first_high_done(ok_cycle + DONE_CYCLE + 10);
        check(done_at == ok_cycle + DONE_CYCLE,
              $sformatf("%s: cal_done at cycle %0d, expected %0d", name, done_at, ok_cycle + DONE_CYCLE));
        check(trace_ps[done_at] == code && trace_drv[done_at] == code + dut.OFFSET,
              $sformatf("%s: codes %0d/%0d", name, trace_ps[done_at], trace_drv[done_at]));
        check(unknown_cycles == 0, $sformatf("%s: X or Z on outputs in %0d cycles", name, unknown_cycles));
    endtask

    // bias_ok falls at cycle drop for gap cycles, before cal_done: code 0
    // within three cycles, no cal_err, and a full new start from its return.
    task automatic expect_restart(input int code, input int drop, input int gap);
        string name;
        int done_at;
        int back;
        bit held;

        name = $sformatf("bias_ok low at cycles %0d to %0d", drop, drop + gap);
        back = drop + gap;
        restart(code + 0.5, CMP_NORMAL);
        record(1, drop);
        @(negedge clk);
        bias_ok = 1'b0;
        record(drop + 1, back);
        @(negedge clk);
        bias_ok = 1'b1;
        record(back + 1, back + DONE_CYCLE + 10);

        held = 1'b1;
        for (int cycle = drop + 3; cycle <= back + 2; cycle++)
            held &= (trace_ps[cycle] == 0);
        check(held, $sformatf("%s: code_ps not 0 from three cycles after the fall", name));
        check(first_high_err(back + DONE_CYCLE + 10) == 0, $sformatf("%s: cal_err raised", name));
        done_at = first_high_done(back + DONE_CYCLE + 10);
        check(done_at == back + DONE_CYCLE,
              $sformatf("%s: cal_done at cycle %0d, expected %0d", name, done_at, back + DONE_CYCLE));
        check(driver_idle(1, done_at - 1), $sformatf("%s: driver enabled early", name));
        check(trace_ps[done_at] == code, $sformatf("%s: code_ps %0d", name, trace_ps[done_at]));
        check(unknown_cycles == 0, $sformatf("%s: X or Z on outputs in %0d cycles", name, unknown_cycles));
    endtask

    // Register frames, driven at falling edges. Data bit n of a read is
    // sampled just before the rising edge that takes data bit n.
    task automatic frame(input bit write, input logic [2:0] address, input logic [7:0] data,
                         output logic [7:0] read_data);
        logic [11:0] word;

        word = {write, address, data};
        @(negedge clk);
        reg_sel = 1'b1;
        for (int i = 11; i >= 0; i--) begin
            reg_din = word[i];
            #45;
            if (i < 8)
                read_data[i] = reg_dout;
            @(negedge clk);
        end
        reg_sel = 1'b0;
        reg_din = 1'b0;
    endtask

    logic [7:0] read_data;
    int frame_end;

    int sar_cycle [0:13];
    int sar_code  [0:13];
    int err_at;
    int done_at;

    initial begin
        // Power-up reset, before any clock edge
        #10 rst_n = 1'b0;
        #1;
        check(outputs_known() && code_ps == 0 && code_drv == 0 && !half_en && !cal_done && !cal_err,
              "outputs not all known and low in reset");

        // SAR sequence, one step every 4 cycles
        expect_pass(21);
        sar_cycle = '{63, 64, 67, 68, 71, 72, 75, 76, 80, 84, 88, 92, 96, 97};
        sar_code  = '{ 0,  1,  1, 63, 63, 32, 32, 16, 24, 20, 22, 21, 21, 21};
        for (int i = 0; i < 14; i++)
            check(trace_ps[sar_cycle[i]] == sar_code[i],
                  $sformatf("target 21: code_ps %0d at cycle %0d, expected %0d",
                            trace_ps[sar_cycle[i]], sar_cycle[i], sar_code[i]));

        // Found codes across the range
        expect_pass(1);
        expect_pass(2);
        expect_pass(13);
        expect_pass(32);
        expect_pass(42);
        expect_pass(55);
        expect_pass(31, 1'b1);

        // Driver code above 63
        expect_overflow(56);
        expect_overflow(60);
        expect_overflow(62);

        // Missing reference current
        expect_end_check_fail(CMP_STUCK_HIGH, 68);
        expect_end_check_fail(CMP_STUCK_LOW, 72);

        // Reset clears cal_err at once
        @(negedge clk);
        #3 rst_n = 1'b0;
        #1;
        check(cal_err === 1'b0 && code_ps == 0, "reset did not clear cal_err");

        // Recovery: cal_err holds until a later calibration completes
        restart(20.5, CMP_STUCK_HIGH);
        record(1, 70);
        cmp_mode = CMP_NORMAL;
        target = 30.5;
        record(71, TRACE_CYCLES);
        err_at = first_high_err(TRACE_CYCLES);
        done_at = first_high_done(TRACE_CYCLES);
        check(err_at == 68 && done_at == 68 + DONE_CYCLE,
              $sformatf("recovery: cal_err at %0d, cal_done at %0d", err_at, done_at));
        check(trace_err[done_at - 1] === 1'b1 && trace_err[done_at] === 1'b0,
              "recovery: cal_err not cleared exactly at cal_done");
        check(trace_ps[done_at] == 30 && trace_drv[done_at] == 30 + dut.OFFSET,
              $sformatf("recovery: codes %0d/%0d", trace_ps[done_at], trace_drv[done_at]));

        // Reset in the middle of the search
        restart(40.5, CMP_NORMAL);
        record(1, 85);
        check(code_ps != 0, "mid-search reset: search not running at cycle 85");
        #23 rst_n = 1'b0;
        #1;
        check(outputs_known() && code_ps == 0 && code_drv == 0 && !half_en && !cal_done && !cal_err,
              "mid-search reset: outputs not cleared at once");
        repeat (2) @(posedge clk);
        #1;
        check(outputs_known() && code_ps == 0, "mid-search reset: outputs moved in reset");
        expect_pass(11);

        // bias_ok holds the wait
        expect_held(27, 40);
        expect_held(44, 230);

        // bias_ok falls in the wait, the end checks and the search
        expect_restart(17, 30, 5);
        expect_restart(17, 66, 12);
        expect_restart(50, 85, 1);

        // bias_ok falls after cal_done: the codes hold
        restart(35.5, CMP_NORMAL);
        record(1, DONE_CYCLE + 5);
        @(negedge clk);
        bias_ok = 1'b0;
        target = 10.5;
        record(DONE_CYCLE + 6, TRACE_CYCLES);
        check(trace_done[TRACE_CYCLES] === 1'b1 && trace_ps[TRACE_CYCLES] == 35
              && trace_drv[TRACE_CYCLES] == 35 + dut.OFFSET && trace_half[TRACE_CYCLES] === 1'b1
              && first_high_err(TRACE_CYCLES) == 0,
              "bias_ok low after cal_done: codes or flags moved");
        bias_ok = 1'b1;

        // Register port: trim, override and recal
        // The port is held in reset for two cycles after the release.
        restart(20.5, CMP_NORMAL);
        fork
            record(1, DONE_CYCLE + 5);
            begin
                repeat (2) @(posedge clk);
                check(trim_is == 2'd2, "trim not at its reset value");
                frame(1'b0, 3'd1, 8'h00, read_data);
                check(read_data == 8'h02, $sformatf("trim reads %h", read_data));
                frame(1'b1, 3'd1, 8'h01, read_data);
                check(trim_is == 2'd1, "trim write");
            end
        join
        check(trace_done[DONE_CYCLE] === 1'b1 && trace_ps[DONE_CYCLE] == 20,
              "calibration disturbed by register frames");
        frame(1'b0, 3'd2, 8'h00, read_data);
        check(read_data == 8'd20, $sformatf("code_ps reads %0d", read_data));
        frame(1'b1, 3'd2, 8'd9, read_data);
        frame(1'b1, 3'd3, 8'd17, read_data);
        frame(1'b1, 3'd0, 8'h02, read_data);
        @(posedge clk);
        #1;
        check(code_ps == 9 && code_drv == 17 && cal_done && half_en && !cal_err, "override");
        frame(1'b1, 3'd0, 8'h01, read_data);
        frame_end = 0;
        do begin
            @(posedge clk);
            #1 frame_end++;
        end while (!cal_done && frame_end < TRACE_CYCLES);
        check(frame_end == DONE_CYCLE, $sformatf("recal took %0d cycles", frame_end));
        check(code_ps == 20 && trim_is == 2'd1, "recal result or trim");

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
