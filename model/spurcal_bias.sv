// spurcal bias loop as the calibration logic sees it, in real numbers

`timescale 1ns/1ps

module spurcal_bias #(
    // Ratios of the schematic (circuits/idac6.spice, bias_ref.spice,
    // power_stage.spice, comparator.spice, spurcal.spice)
    parameter real PS_UNIT = 0.5,
    parameter real DRV_UNIT = 0.175,
    parameter real N = 5.866667,
    parameter real M = 30.0,

    // Stage current per DAC current. 9.915 puts the search at code 35 and
    // the array at exactly N x M x iref. It comes from main at tt with a
    // 200 um replica and a 0.375 unit (code 35, 6.726 mA in the array, and
    // 4.088 mA in the driver at code 43, signoff sim main --corner tt
    // --samples 0); the 150 um replica and the 0.5 unit keep N x M / PS_UNIT,
    // so the same gain holds. The driver's 10.87 is 4.088 mA over 43 units.
    parameter real PS_GAIN = 9.915,
    parameter real DRV_GAIN = 10.87,

    // Comparator, referred to iref (A), and its delays at tt (ns): a code
    // step settles in 54 ns (make bias-dev) and the first decision takes
    // 44 ns (make comparator-check)
    parameter real CMP_OFFSET = 0.0,
    parameter real BIAS_SETTLE = 54.0,
    parameter real CMP_DELAY = 44.0,

    // vrf_aux detector: (vrf_aux - DETECT_VGS) / DETECT_R against iref / 5,
    // with a further iref / 50 while low. Fitted to the tt trip points of
    // 2.603 V rising and 2.408 V falling at 50 uA (make vrf-detect).
    parameter real DETECT_VGS = 0.458,
    parameter real DETECT_R = 195.0e3,

    // vcas follows iref and vcas_ok rises once it is within 2 % of it.
    // 139 ns is 0.64 us to 1 % at tt (make vcas-ok). Below IREF_MIN a hold
    // device keeps vcas_ok low.
    parameter real VCAS_TAU = 139.0,
    parameter real VCAS_OK_ERROR = 0.02,
    parameter real IREF_MIN = 1.0e-6,
    parameter real STEP = 10.0
) (
    input  logic [5:0] code_ps,
    input  logic [5:0] code_drv,
    input  logic       half_en,
    input  logic       cal_done,
    input  real        iref,
    input  real        vrf_aux,
    output logic       cmp,
    output logic       bias_ok,
    output real        iq_ps,
    output real        iq_drv
);

    // DACs and stages
    real dac_ps;
    real dac_drv;
    real i_rep;

    assign dac_ps  = (code_ps + 0.5 * half_en) * PS_UNIT * iref;
    assign dac_drv = code_drv * DRV_UNIT * iref;
    assign iq_ps   = PS_GAIN * dac_ps;
    assign iq_drv  = DRV_GAIN * dac_drv;

    // The replica's cascode gate is grounded once cal_done is high.
    assign i_rep = cal_done ? 0.0 : iq_ps / N;

    // Comparator
    logic cmp_now;

    assign cmp_now = i_rep / M > iref + CMP_OFFSET;
    assign #(BIAS_SETTLE + CMP_DELAY) cmp = cmp_now;

    // vrf_aux detector and vcas settling, evaluated every STEP ns
    logic vrf_ok = 1'b0;
    real  vcas_iref = 0.0;
    logic vcas_ok;

    always #(STEP) begin
        vrf_ok = (vrf_aux - DETECT_VGS) / DETECT_R > iref * (vrf_ok ? 0.2 : 0.22);
        vcas_iref += (iref - vcas_iref) * (1.0 - $exp(-STEP / VCAS_TAU));
    end

    assign vcas_ok = iref > IREF_MIN && vcas_iref >= (1.0 - VCAS_OK_ERROR) * iref
                     && vcas_iref <= (1.0 + VCAS_OK_ERROR) * iref;

    assign bias_ok = vrf_ok && vcas_ok;

endmodule
