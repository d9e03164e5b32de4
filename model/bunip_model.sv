// ============================================================================
// bunip_model.sv        real-number model of the sensing channel
// ============================================================================

`timescale 1ns/1ps

module bunip_model #(
    parameter real STEP_NS = 500.0
) (
    input  logic rst_n,
    input  logic fault,
    input  logic ref_ok,
    input  real  rp_ohm,
    input  real  amp_force_v,
    input  real  v_lev,
    input  real  i_osc_a,
    input  real  g_osc,
    input  real  rp_chip_ohm,
    input  real  c_tank_f,
    input  real  f_tank_hz,
    input  real  e_rect_100,
    input  real  e_rect_200,
    input  real  e_rect_300,
    input  real  e_rect_400,
    input  real  f_pole1_hz,
    input  real  f_pole2_hz,
    input  real  k_trip,
    input  real  k_release,
    input  real  e_repl_trip_v,
    input  real  e_repl_release_v,
    input  real  v_comp_offset,
    input  real  f_clk_hz,
    input  real  i_off_a,
    input  real  i_on_a,
    output real  amp_v,
    output real  level_v,
    output real  trough_v,
    output real  threshold_v,
    output logic det,
    output logic clk,
    output logic out_on,
    output real  i_out_a
);

    localparam real PI = 3.14159265358979;

    // rectifier error against amplitude
    // Linear between the four measured amplitudes, held flat outside them.
    function automatic real rect_error(input real amplitude);
        if (amplitude <= 0.1)
            return e_rect_100;
        else if (amplitude <= 0.2)
            return e_rect_100 + (e_rect_200 - e_rect_100) * (amplitude - 0.1) / 0.1;
        else if (amplitude <= 0.3)
            return e_rect_200 + (e_rect_300 - e_rect_200) * (amplitude - 0.2) / 0.1;
        else if (amplitude <= 0.4)
            return e_rect_300 + (e_rect_400 - e_rect_300) * (amplitude - 0.3) / 0.1;
        else
            return e_rect_400;
    endfunction

    // filter gain at twice the tank frequency
    function automatic real ripple_gain();
        real ratio1, ratio2;
        ratio1 = 2.0 * f_tank_hz / f_pole1_hz;
        ratio2 = 2.0 * f_tank_hz / f_pole2_hz;
        return 1.0 / $sqrt((1.0 + ratio1 * ratio1) * (1.0 + ratio2 * ratio2));
    endfunction

    function automatic real tap_threshold(input logic release_tap);
        if (release_tap)
            return k_release * v_lev + e_repl_release_v;
        else
            return k_trip * v_lev + e_repl_trip_v;
    endfunction

    // analog state
    real mean_v, stage1_v;

    // One step of every equation. The tank envelope and both filter poles
    // advance by the exact solution of their first-order equations over the
    // step, so a step near a time constant stays stable.
    task automatic advance(input real step_s);
        real rp_eff, amp_steady, tau;

        // tank envelope
        // The envelope holds while the tank inputs are not yet set, so that
        // a zero resistance at time 0 cannot leave it at NaN for good.
        if (amp_force_v >= 0.0) begin
            amp_v = amp_force_v;
        end else if (rp_ohm > 0.0 && rp_chip_ohm > 0.0 && c_tank_f > 0.0) begin
            rp_eff     = rp_ohm * rp_chip_ohm / (rp_ohm + rp_chip_ohm);
            amp_steady = g_osc * (2.0 / PI) * i_osc_a * rp_eff;
            tau        = 2.0 * rp_eff * c_tank_f;
            amp_v      = amp_steady + (amp_v - amp_steady) * $exp(-step_s / tau);
        end

        // rectifier mean
        mean_v = (2.0 / PI) * amp_v * (1.0 + rect_error(amp_v));

        // two-pole filter
        stage1_v = stage1_v + (mean_v - stage1_v) * (1.0 - $exp(-2.0 * PI * f_pole1_hz * step_s));
        level_v  = level_v + (stage1_v - level_v) * (1.0 - $exp(-2.0 * PI * f_pole2_hz * step_s));

        // ripple trough
        trough_v = level_v - 4.0 / (3.0 * PI) * amp_v * ripple_gain();

        // comparator and tap select
        det         = trough_v < tap_threshold(det) + v_comp_offset;
        threshold_v = tap_threshold(det);
    endtask

    initial begin
        amp_v    = 0.0;
        stage1_v = 0.0;
        level_v  = 0.0;
        det      = 1'b0;
        #0 advance(0.0);
        forever begin
            #(STEP_NS);
            advance(STEP_NS * 1e-9);
        end
    end

    // logic clock
    initial begin
        clk = 1'b0;
        forever begin
            wait (f_clk_hz > 0.0);
            #(0.5e9 / f_clk_hz) clk = ~clk;
        end
    end

    // controller
    bunip_ctrl controller (
        .clk    (clk),
        .rst_n  (rst_n),
        .det    (det),
        .fault  (fault),
        .ref_ok (ref_ok),
        .out_on (out_on)
    );

    // output current
    assign i_out_a = out_on ? i_on_a : i_off_a;

endmodule
