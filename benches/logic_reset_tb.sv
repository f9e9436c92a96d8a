// Reset test of cal_ctrl: no output may be unknown once reset has been asserted

`timescale 1ns/1ps

module logic_reset_tb;

    localparam int OUTPUT_BITS = 18;
    localparam int CYCLES = 400;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic       bias_ok = 1'b0;
    logic       reg_sel = 1'b0;
    logic       reg_din = 1'b0;
    logic [5:0] code_ps;
    logic [5:0] code_drv;
    logic       half_en;
    logic       cal_done;
    logic       cal_err;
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

    // Every output bit that was ever X or Z once reset had been asserted
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int samples = 0;

    assign outputs = {code_ps, code_drv, half_en, cal_done, cal_err, reg_dout, trim_is};

    task automatic sample();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
        samples++;
    endtask

    // Seeded inputs, changed at falling edges
    int seed = 7;

    task automatic drive_inputs();
        {cmp, bias_ok, reg_sel, reg_din} = 4'($urandom(seed));
        seed++;
    endtask

    initial begin
        // Reset before the first clock edge, then inputs that move
        #10 rst_n = 1'b0;
        #1 sample();
        repeat (3) begin
            @(negedge clk);
            sample();
        end
        rst_n = 1'b1;
        for (int i = 0; i < CYCLES; i++) begin
            @(negedge clk);
            sample();
            drive_inputs();
            #1 sample();
        end

        // Reset between edges with the inputs moving
        #17 rst_n = 1'b0;
        #1 sample();
        @(negedge clk);
        rst_n = 1'b1;
        for (int i = 0; i < CYCLES; i++) begin
            @(negedge clk);
            drive_inputs();
            #1 sample();
            @(posedge clk);
            #1 sample();
        end

        // A calm start as on the chip: bias_ok high, register port idle
        #23 rst_n = 1'b0;
        {cmp, bias_ok, reg_sel, reg_din} = 4'b0100;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        for (int i = 0; i < CYCLES; i++) begin
            cmp = code_ps > 6'd30;
            @(posedge clk);
            #1 sample();
        end

        $display("reset: %0d output bits sampled %0d times", OUTPUT_BITS, samples);
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (unknown[i])
                $display("UNKNOWN: output bit %0d", i);
        $display("reset: %0d unknown", $countones(unknown));
        $finish;
    end

endmodule
