// Self-checking bench of cal_ctrl around the bias model

`timescale 1ns/1ps

// cal_ctrl with its own bias model
module logic_pair #(
    parameter real PS_GAIN = 9.915
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       reg_sel,
    input  logic       reg_din,
    input  real        iref,
    input  real        vrf_aux,
    output logic [5:0] code_ps,
    output logic [5:0] code_drv,
    output logic       half_en,
    output logic       cal_done,
    output logic       cal_err,
    output logic       reg_dout,
    output logic [1:0] trim_is,
    output logic       cmp,
    output logic       bias_ok,
    output real        iq_ps
);

    real iq_drv;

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

    spurcal_bias #(.PS_GAIN(PS_GAIN)) bias (
        .code_ps(code_ps),
        .code_drv(code_drv),
        .half_en(half_en),
        .cal_done(cal_done),
        .iref(iref),
        .vrf_aux(vrf_aux),
        .cmp(cmp),
        .bias_ok(bias_ok),
        .iq_ps(iq_ps),
        .iq_drv(iq_drv)
    );

endmodule


module logic_tb;

    localparam int DONE_CYCLES = 98;
    localparam int LIMIT_CYCLES = 200;
    localparam int HOLD_CYCLES = 4096;
    localparam real IREF = 50.0e-6;
    localparam real VRF = 3.3;

    localparam logic [2:0] REG_CONTROL  = 3'd0;
    localparam logic [2:0] REG_TRIM     = 3'd1;
    localparam logic [2:0] REG_CODE_PS  = 3'd2;
    localparam logic [2:0] REG_CODE_DRV = 3'd3;
    localparam logic [2:0] REG_STATUS   = 3'd4;

    // Clock
    // The first edge is offset by 3 ns so that no edge meets the model's
    // 10 ns evaluation grid, which would make bias_ok race the clock.
    logic clk = 1'b0;

    initial begin
        #3;
        forever #50 clk = ~clk;
    end

    int cycle = 0;

    always @(posedge clk)
        cycle++;

    // Bench inputs
    logic rst_n = 1'b1;
    logic reg_sel = 1'b0;
    logic reg_din = 1'b0;
    real  iref = IREF;
    real  vrf_aux = VRF;

    // Typical pair, and pairs whose answers sit at and past the code ends.
    // With PS_UNIT = 0.5 and N = 5.87, the search ends at floor(352 / gain).
    logic [5:0] code_ps, code_drv;
    logic       half_en, cal_done, cal_err, reg_dout, cmp, bias_ok;
    logic [1:0] trim_is;
    real        iq_ps;

    logic_pair typical (
        .clk(clk), .rst_n(rst_n), .reg_sel(reg_sel), .reg_din(reg_din), .iref(iref),
        .vrf_aux(vrf_aux), .code_ps(code_ps), .code_drv(code_drv), .half_en(half_en),
        .cal_done(cal_done), .cal_err(cal_err), .reg_dout(reg_dout), .trim_is(trim_is),
        .cmp(cmp), .bias_ok(bias_ok), .iq_ps(iq_ps)
    );

    // Gains for answers of 1, 0, 55, 56 and 63.5: the end checks pass at
    // code 1 and 55 and fail past them, and 56 + OFFSET passes 63.
    localparam int EXTREMES = 5;

    logic [5:0] extreme_ps   [EXTREMES];
    logic [5:0] extreme_drv  [EXTREMES];
    logic       extreme_half [EXTREMES];
    logic       extreme_done [EXTREMES];
    logic       extreme_err  [EXTREMES];

    `define EXTREME(K, GAIN) \
        logic_pair #(.PS_GAIN(GAIN)) extreme_``K ( \
            .clk(clk), .rst_n(rst_n), .reg_sel(1'b0), .reg_din(1'b0), .iref(iref), \
            .vrf_aux(vrf_aux), .code_ps(extreme_ps[K]), .code_drv(extreme_drv[K]), \
            .half_en(extreme_half[K]), .cal_done(extreme_done[K]), .cal_err(extreme_err[K]), \
            .reg_dout(), .trim_is(), .cmp(), .bias_ok(), .iq_ps());

    `EXTREME(0, 234.666667)
    `EXTREME(1, 704.0)
    `EXTREME(2, 6.342342)
    `EXTREME(3, 6.230088)
    `EXTREME(4, 5.543307)

    // Expected code (or -1) and the edge at which cal_err rises (or 0)
    function automatic int extreme_code(input int k);
        case (k)
            0:       return 1;
            2:       return 55;
            default: return -1;
        endcase
    endfunction

    function automatic int extreme_err_edge(input int k);
        case (k)
            1:       return 68;
            3:       return 98;
            4:       return 72;
            default: return 0;
        endcase
    endfunction

    // Bookkeeping
    int    checks = 0;
    int    failed = 0;
    string case_name = "";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failed++;
            $display("FAIL: %s: %s", case_name, what);
        end
    endtask

    task automatic start_case(input string name);
        case_name = name;
        $display("case %s", name);
    endtask

    // Edge counts of the flags, from the last reset release or mark
    int mark = 0;
    int done_at = 0;
    int err_at = 0;

    always @(posedge cal_done)
        if (done_at == 0)
            done_at = cycle - mark;

    always @(posedge cal_err)
        if (err_at == 0)
            err_at = cycle - mark;

    task automatic set_mark();
        mark = cycle;
        done_at = 0;
        err_at = 0;
    endtask

    // Reset for three cycles, released at a falling edge, so that rising
    // edge number 1 after the mark is the first one after the release
    task automatic restart();
        @(negedge clk);
        #7 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        set_mark();
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // Serial frames, driven at falling edges as a tester would. Read data
    // bit n is sampled 5 ns before the rising edge that takes data bit n.
    // extra_bits further bits, all ones, follow the frame with reg_sel high.
    logic [7:0] read_data;
    bit         dout_early;

    task automatic frame(input bit write, input logic [2:0] address, input logic [7:0] data,
                         input int bits = 12, input int extra_bits = 0);
        logic [11:0] word;

        word = {write, address, data};
        read_data = 8'hxx;
        dout_early = 1'b0;
        @(negedge clk);
        reg_sel = 1'b1;
        for (int i = 11; i > 11 - bits; i--) begin
            reg_din = word[i];
            #45;
            if (i < 8)
                read_data[i] = reg_dout;
            else if (reg_dout !== 1'b0)
                dout_early = 1'b1;
            @(negedge clk);
        end
        for (int i = 0; i < extra_bits; i++) begin
            reg_din = 1'b1;
            @(negedge clk);
        end
        reg_sel = 1'b0;
        reg_din = 1'b0;
    endtask

    task automatic write_reg(input logic [2:0] address, input logic [7:0] data);
        frame(1'b1, address, data);
    endtask

    task automatic read_reg(input logic [2:0] address, output logic [7:0] data);
        frame(1'b0, address, 8'h00);
        data = read_data;
    endtask

    task automatic expect_reg(input logic [2:0] address, input logic [7:0] expected,
                              input string what);
        logic [7:0] value;

        read_reg(address, value);
        check(value === expected, $sformatf("%s: register %0d reads %b, expected %b", what, address,
                                            value, expected));
        check(!dout_early, $sformatf("%s: reg_dout high before the data bits", what));
    endtask

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // Checks on a calibration that should end with cal_done
    function automatic real ideal_code();
        return typical.bias.N * typical.bias.M / (typical.bias.PS_UNIT * typical.bias.PS_GAIN) - 0.5;
    endfunction

    task automatic expect_calibrated(input int cycles, input string what);
        real lsb;

        lsb = typical.bias.PS_UNIT * typical.bias.PS_GAIN * iref;
        check(done_at == cycles, $sformatf("%s: cal_done after %0d cycles, expected %0d", what, done_at, cycles));
        check(done_at > 0 && done_at <= LIMIT_CYCLES, $sformatf("%s: cal_done not within %0d cycles", what, LIMIT_CYCLES));
        check(cal_done === 1'b1 && cal_err === 1'b0 && err_at == 0,
              $sformatf("%s: cal_done %b, cal_err %b, cal_err rose after %0d cycles", what, cal_done, cal_err, err_at));
        check(magnitude(code_ps - ideal_code()) <= 1.0,
              $sformatf("%s: code_ps %0d, ideal %.2f", what, code_ps, ideal_code()));
        check(code_drv == code_ps + typical.dut.OFFSET && half_en === 1'b1,
              $sformatf("%s: code_drv %0d, half_en %b", what, code_drv, half_en));
        check(magnitude(iq_ps - typical.bias.N * typical.bias.M * iref) <= 0.5 * lsb,
              $sformatf("%s: array current %.3f mA", what, iq_ps * 1e3));
        check(cmp === 1'b0, $sformatf("%s: comparator high with the replica off", what));
    endtask

    // No flag, no code, over count cycles
    task automatic expect_idle(input int count, input string what);
        bit idle;

        idle = 1'b1;
        for (int i = 0; i < count; i++) begin
            @(posedge clk);
            #1;
            idle &= cal_done === 1'b0 && cal_err === 1'b0 && code_ps === 6'd0
                    && code_drv === 6'd0 && half_en === 1'b0;
        end
        check(idle, $sformatf("%s: a flag or code moved", what));
    endtask

    int   found_code;
    int   extreme_rose [EXTREMES];
    bit   extreme_held [EXTREMES];
    logic [7:0] value;

    // Watchdog, in simulated time
    initial begin
        #20ms;
        $display("bench: watchdog expired in case %s", case_name);
        $fatal(1);
    end

    initial begin
        // Typical calibration, once vcas has settled from power-up
        start_case("typical");
        #2us;
        restart();
        wait_cycles(250);
        expect_calibrated(DONE_CYCLES, "typical");
        found_code = code_ps;
        check(found_code == 35, $sformatf("search found %0d, expected 35 from the model's tt gain", found_code));

        // Answers at the code ends and past them
        start_case("extremes");
        restart();
        for (int k = 0; k < EXTREMES; k++) begin
            extreme_rose[k] = 0;
            extreme_held[k] = 1'b1;
        end
        for (int i = 1; i <= 300; i++) begin
            @(posedge clk);
            #1;
            for (int k = 0; k < EXTREMES; k++) begin
                if (extreme_rose[k] == 0 && extreme_err[k] === 1'b1)
                    extreme_rose[k] = i;
                if (extreme_code(k) < 0)
                    extreme_held[k] &= extreme_done[k] === 1'b0 && extreme_half[k] === 1'b0
                                       && extreme_drv[k] === 6'd0
                                       && (extreme_rose[k] == 0 || extreme_err[k] === 1'b1);
            end
        end
        for (int k = 0; k < EXTREMES; k++) begin
            if (extreme_code(k) >= 0) begin
                check(extreme_done[k] === 1'b1 && extreme_rose[k] == 0,
                      $sformatf("pair %0d: cal_done %b, cal_err after %0d cycles", k, extreme_done[k],
                                extreme_rose[k]));
                check(extreme_ps[k] == extreme_code(k) && extreme_drv[k] == extreme_code(k) + typical.dut.OFFSET,
                      $sformatf("pair %0d: codes %0d and %0d, expected %0d", k, extreme_ps[k], extreme_drv[k],
                                extreme_code(k)));
            end else begin
                check(extreme_rose[k] == extreme_err_edge(k),
                      $sformatf("pair %0d: cal_err after %0d cycles, expected %0d", k, extreme_rose[k],
                                extreme_err_edge(k)));
                check(extreme_held[k], $sformatf("pair %0d: cal_err dropped, or the driver was enabled", k));
            end
        end

        // Missing iref: vcas_ok, and so bias_ok, stays low and the logic
        // waits with neither flag. When iref arrives, the wait runs from the
        // bias_ok release.
        start_case("missing iref");
        iref = 0.0;
        restart();
        expect_idle(400, "iref missing");
        check(bias_ok === 1'b0, "bias_ok high with no iref");
        expect_reg(REG_STATUS, 8'b0000_0000, "status with no iref");
        wait (cycle == mark + HOLD_CYCLES + 4);
        check(err_at == HOLD_CYCLES + 2 && done_at == 0 && cal_err === 1'b1,
              $sformatf("iref missing: cal_err rose after %0d cycles, expected %0d", err_at, HOLD_CYCLES + 2));
        expect_reg(REG_STATUS, 8'b0000_0010, "status after the bias_ok hold limit");
        iref = IREF;
        @(posedge bias_ok);
        set_mark();
        wait_cycles(250);
        expect_calibrated(DONE_CYCLES, "iref arriving late");
        check(code_ps == found_code, $sformatf("code %0d against %0d", code_ps, found_code));

        // Late RF supply: vrf_aux ramps from 0 over 40 us after the release
        start_case("late RF supply");
        vrf_aux = 0.0;
        restart();
        fork
            for (int i = 1; i <= 4000 && vrf_aux < VRF; i++) begin
                #10;
                vrf_aux = VRF * i / 4000.0;
            end
        join_none
        @(posedge bias_ok);
        check(cycle - mark > 200, $sformatf("bias_ok rose %0d cycles after the release, with vrf_aux at %.2f V",
                                            cycle - mark, vrf_aux));
        check(err_at == 0 && done_at == 0 && code_ps == 0, "calibration moved before bias_ok");
        set_mark();
        wait_cycles(250);
        expect_calibrated(DONE_CYCLES, "late RF supply");
        check(code_ps == found_code, $sformatf("code %0d against %0d", code_ps, found_code));
        wait fork;
        vrf_aux = VRF;

        // Slow reference: iref ramps from 0 over 20 us after the release.
        // vcas_ok rises long before iref is final, so the search runs on a
        // moving reference. The code holds because the DAC unit and the
        // comparator both scale with iref.
        start_case("slow reference");
        iref = 0.0;
        restart();
        fork
            for (int i = 1; i <= 2000; i++) begin
                #10;
                iref = IREF * i / 2000.0;
            end
        join_none
        @(posedge bias_ok);
        set_mark();
        @(posedge cal_done);
        check(iref < 0.95 * IREF, $sformatf("iref at %.1f uA at cal_done, not ramping", iref * 1e6));
        wait_cycles(250 - done_at);
        expect_calibrated(DONE_CYCLES, "slow reference");
        check(code_ps == found_code, $sformatf("code %0d against %0d", code_ps, found_code));
        wait fork;

        // Reset in the middle of the search
        start_case("reset during search");
        restart();
        wait_cycles(85);
        check(code_ps != 0 && cal_done === 1'b0, "search not running at cycle 85");
        #23 rst_n = 1'b0;
        #1;
        check(code_ps === 6'd0 && code_drv === 6'd0 && half_en === 1'b0 && cal_done === 1'b0
              && cal_err === 1'b0 && reg_dout === 1'b0, "outputs not cleared at once by reset");
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        set_mark();
        wait_cycles(250);
        expect_calibrated(DONE_CYCLES, "after the reset");
        check(code_ps == found_code, $sformatf("code %0d against %0d", code_ps, found_code));

        // Trim reset value
        start_case("trim reset");
        restart();
        check(trim_is === 2'd2, $sformatf("trim_is %b after reset", trim_is));
        wait_cycles(2);
        expect_reg(REG_TRIM, 8'h02, "trim after reset");
        write_reg(REG_TRIM, 8'h01);
        wait_cycles(1);
        check(trim_is === 2'd1, $sformatf("trim_is %b after writing 1", trim_is));
        #23 rst_n = 1'b0;
        #1;
        check(trim_is === 2'd2, "trim not back to its reset value at once");
        restart();
        wait_cycles(2);
        expect_reg(REG_TRIM, 8'h02, "trim after a second reset");
        wait_cycles(250);
        expect_calibrated(DONE_CYCLES, "reads during the wait");

        // Register port
        start_case("register port");
        restart();
        wait_cycles(250);
        expect_reg(REG_STATUS, 8'b0000_0101, "status after cal_done");
        expect_reg(REG_CONTROL, 8'h00, "control");
        expect_reg(REG_CODE_PS, 8'(found_code), "code_ps");
        expect_reg(REG_CODE_DRV, 8'(found_code + typical.dut.OFFSET), "code_drv");
        expect_reg(REG_TRIM, 8'h02, "trim");
        expect_reg(3'd5, 8'h00, "unused address 5");
        expect_reg(3'd6, 8'h00, "unused address 6");
        expect_reg(3'd7, 8'h00, "unused address 7");

        // trim
        write_reg(REG_TRIM, 8'hf3);
        expect_reg(REG_TRIM, 8'h03, "trim written f3");
        check(trim_is === 2'd3, $sformatf("trim_is %b after writing f3", trim_is));
        write_reg(REG_TRIM, 8'h01);
        expect_reg(REG_TRIM, 8'h01, "trim written 01");
        check(trim_is === 2'd1, $sformatf("trim_is %b after writing 01", trim_is));

        // override values are stored but not applied
        write_reg(REG_CODE_PS, 8'd20);
        write_reg(REG_CODE_DRV, 8'd33);
        write_reg(REG_STATUS, 8'hff);
        write_reg(3'd6, 8'hff);
        wait_cycles(2);
        check(code_ps == found_code && code_drv == found_code + typical.dut.OFFSET && cal_done === 1'b1,
              "codes moved on a write without override");
        expect_reg(REG_CODE_PS, 8'(found_code), "code_ps without override");
        expect_reg(REG_STATUS, 8'b0000_0101, "status after a write to it");

        // override
        write_reg(REG_CONTROL, 8'h02);
        wait_cycles(1);
        check(code_ps == 20 && code_drv == 33 && half_en === 1'b1 && cal_done === 1'b1 && cal_err === 1'b0,
              $sformatf("override: codes %0d and %0d, half_en %b, cal_done %b, cal_err %b",
                        code_ps, code_drv, half_en, cal_done, cal_err));
        expect_reg(REG_CONTROL, 8'h02, "control with override");
        expect_reg(REG_CODE_PS, 8'd20, "code_ps with override");
        expect_reg(REG_CODE_DRV, 8'd33, "code_drv with override");
        write_reg(REG_CODE_PS, 8'd25);
        wait_cycles(1);
        check(code_ps == 25, $sformatf("override: code_ps %0d after writing 25", code_ps));
        check(magnitude(iq_ps - 25.5 * typical.bias.PS_UNIT * typical.bias.PS_GAIN * iref) < 1e-9,
              $sformatf("override: array current %.3f mA", iq_ps * 1e3));

        // clearing override leaves cal_done low until a recal
        write_reg(REG_CONTROL, 8'h00);
        wait_cycles(1);
        expect_idle(300, "override cleared");
        expect_reg(REG_STATUS, 8'b0000_0100, "status after override cleared");

        // recal, with a status read whose data is loaded at edge 80, while
        // the SAR tries code 48 and cmp reads high
        write_reg(REG_CONTROL, 8'h01);
        set_mark();
        wait_cycles(20);
        expect_reg(REG_STATUS, 8'b0000_0100, "status during the wait");
        expect_reg(REG_CONTROL, 8'h00, "control after recal");
        wait (cycle == mark + 76);
        expect_reg(REG_STATUS, 8'b0000_1100, "status at code 48 in the search");
        wait_cycles(200);
        expect_calibrated(DONE_CYCLES, "recal");
        check(code_ps == found_code, $sformatf("recal: code %0d against %0d", code_ps, found_code));
        expect_reg(REG_TRIM, 8'h01, "trim after recal");

        // recal from override
        write_reg(REG_CONTROL, 8'h02);
        write_reg(REG_CONTROL, 8'h01);
        set_mark();
        wait_cycles(1);
        check(cal_done === 1'b0 && code_ps === 6'd0, "recal from override: calibration did not restart");
        wait_cycles(200);
        expect_calibrated(DONE_CYCLES, "recal from override");

        // frames cut short are dropped
        frame(1'b1, REG_TRIM, 8'h02, 8);
        frame(1'b1, REG_TRIM, 8'h02, 11);
        expect_reg(REG_TRIM, 8'h01, "trim after cut frames");
        frame(1'b1, REG_CONTROL, 8'h01, 11);
        wait_cycles(3);
        check(cal_done === 1'b1 && code_ps == found_code, "a cut recal frame restarted the calibration");

        // bits past the 12th are ignored; these would read as a recal
        frame(1'b1, REG_TRIM, 8'h03, 12, 12);
        expect_reg(REG_TRIM, 8'h03, "trim after a long frame");
        wait_cycles(3);
        check(cal_done === 1'b1 && code_ps == found_code, "bits past the frame were taken");

        // reset clears override
        write_reg(REG_CONTROL, 8'h02);
        restart();
        wait_cycles(250);
        expect_calibrated(DONE_CYCLES, "reset after override");

        $display("bench: %0d checks, %0d failed", checks, failed);
        $finish;
    end

endmodule
