// Real-number model of one PopHit channel. The charge that reaches IN between
// the az release and the strobe appears at NC through the charge gain, the
// threshold input subtracts VTH x C_T / C_NC, and a residual offset and a
// Gaussian noise sample are added; the StrongARM decides the sign at the
// strobe's rising edge and DEC holds until the next one. The figures come from
// the block benches at one corner and are given as plusargs, with no defaults.

`timescale 1ns / 1ps

module pophit_channel (
    input  real  in_charge_e,
    input  real  vth,
    input  logic bias_en,
    input  logic pre,
    input  logic restore,
    input  logic hold,
    input  logic clamp,
    input  logic az,
    input  logic thr,
    input  logic strobe,
    output logic dec
);

    real gain_uv_per_e;
    real threshold_mv_per_v;
    real offset_mv;
    real noise_mv;
    integer seed;

    initial begin
        if (!$value$plusargs("gain_uv_per_e=%f", gain_uv_per_e))
            $fatal(1, "pophit_channel: +gain_uv_per_e is not given");
        if (!$value$plusargs("threshold_mv_per_v=%f", threshold_mv_per_v))
            $fatal(1, "pophit_channel: +threshold_mv_per_v is not given");
        if (!$value$plusargs("offset_mv=%f", offset_mv))
            $fatal(1, "pophit_channel: +offset_mv is not given");
        if (!$value$plusargs("noise_mv=%f", noise_mv))
            $fatal(1, "pophit_channel: +noise_mv is not given");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "pophit_channel: +seed is not given");
        if (gain_uv_per_e <= 0.0 || threshold_mv_per_v <= 0.0 || noise_mv < 0.0)
            $fatal(1, "pophit_channel: gain, threshold ratio and noise must be positive");
    end

    // Window start
    // NC and NR are released from their stored levels at the az release, so
    // only charge collected after it reaches the discriminator.
    real window_start_e;

    initial window_start_e = 0.0;

    always @(negedge az) window_start_e = in_charge_e;

    // Voltage at NC against the trip point, in mV
    function automatic real nc_margin_mv(input real charge_e, input real sample);
        return gain_uv_per_e * 1.0e-3 * charge_e - threshold_mv_per_v * vth
               + offset_mv + noise_mv * sample;
    endfunction

    // Decision
    // A strobe outside the compare phase (bias off, preamplifier held, clamp
    // or auto-zero closed, threshold or hold missing) has no defined outcome
    // in the transistors, so DEC goes unknown. The latch's enable input
    // clears DEC whenever the bias is off.
    real sample;

    initial dec = 1'b0;

    always @(posedge strobe) begin
        if (bias_en !== 1'b1 || pre !== 1'b0 || restore !== 1'b0 || hold !== 1'b1
            || clamp !== 1'b0 || az !== 1'b0 || thr !== 1'b1) begin
            dec = 1'bx;
        end else begin
            sample = $dist_normal(seed, 0, 1000000) * 1.0e-6;
            dec = nc_margin_mv(in_charge_e - window_start_e, sample) > 0.0;
        end
    end

    always @(bias_en) if (bias_en === 1'b0) dec = 1'b0;

endmodule
