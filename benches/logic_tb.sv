// ============================================================================
// logic_tb.sv           bunip_ctrl around the channel model, self-checking
// ============================================================================

`timescale 1ns/1ps

// ----------------------------------------------------------------------------
// Model at stimulus values
// ----------------------------------------------------------------------------

// The values below are design values chosen as stimulus for the logic, not
// figures from a block run at any corner.
module channel_model #(
    parameter real CLOCK_HZ = 40.0e3
) (
    input  logic rst_n,
    input  logic fault,
    input  logic ref_ok,
    input  real  rp_ohm,
    input  real  amp_force_v,
    output logic det,
    output logic clk,
    output logic out_on
);

    localparam real I_OSC_A       = 10.0e-6;
    localparam real G_OSC         = 0.98;
    localparam real RP_CHIP_OHM   = 1.0e6;
    localparam real C_TANK_F      = 6.3e-9;
    localparam real F_TANK_HZ     = 20.05e3;
    localparam real E_RECT        = 0.002;
    localparam real F_POLE1_HZ    = 2.0e3;
    localparam real F_POLE2_HZ    = 6.5e3;
    localparam real K_TRIP        = 0.4265;
    localparam real K_RELEASE     = 0.5091;
    localparam real E_REPL_V      = 0.0;
    localparam real V_OFFSET      = 0.0;
    localparam real V_LEV         = 0.299;
    localparam real I_OFF_A       = 0.404e-3;
    localparam real I_ON_A        = 2.02e-3;

    real amp_v, level_v, trough_v, threshold_v, i_out_a;

    bunip_model model (
        .rst_n            (rst_n),
        .fault            (fault),
        .ref_ok           (ref_ok),
        .rp_ohm           (rp_ohm),
        .amp_force_v      (amp_force_v),
        .v_lev            (V_LEV),
        .i_osc_a          (I_OSC_A),
        .g_osc            (G_OSC),
        .rp_chip_ohm      (RP_CHIP_OHM),
        .c_tank_f         (C_TANK_F),
        .f_tank_hz        (F_TANK_HZ),
        .e_rect_100       (E_RECT),
        .e_rect_200       (E_RECT),
        .e_rect_300       (E_RECT),
        .e_rect_400       (E_RECT),
        .f_pole1_hz       (F_POLE1_HZ),
        .f_pole2_hz       (F_POLE2_HZ),
        .k_trip           (K_TRIP),
        .k_release        (K_RELEASE),
        .e_repl_trip_v    (E_REPL_V),
        .e_repl_release_v (E_REPL_V),
        .v_comp_offset    (V_OFFSET),
        .f_clk_hz         (CLOCK_HZ),
        .i_off_a          (I_OFF_A),
        .i_on_a           (I_ON_A),
        .amp_v            (amp_v),
        .level_v          (level_v),
        .trough_v         (trough_v),
        .threshold_v      (threshold_v),
        .det              (det),
        .clk              (clk),
        .out_on           (out_on),
        .i_out_a          (i_out_a)
    );

    // output history
    int  changes = 0;
    real rise_ns = 0.0;
    real fall_ns = 0.0;
    real det_fall_ns = 0.0;

    always @(out_on) changes++;
    always @(posedge out_on) rise_ns = $realtime;
    always @(negedge out_on) fall_ns = $realtime;
    always @(negedge det) det_fall_ns = $realtime;

endmodule

// ----------------------------------------------------------------------------
// Checks at one clock frequency
// ----------------------------------------------------------------------------

module logic_scenario #(
    parameter real CLOCK_HZ = 40.0e3
);

    localparam real MS           = 1.0e6;
    localparam real PERIOD_NS    = 1.0e9 / CLOCK_HZ;
    localparam real RESET_NS     = 10.0e3;
    localparam real RP_Q40_OHM   = 50.4e3;
    localparam real RP_Q13_OHM   = 16.4e3;
    localparam real SWITCH_NS    = 40.0 / 20.05e3 * 1.0e9;
    localparam int  BLANK_CYCLES   = 128;
    localparam int  TIMEOUT_CYCLES = 384;
    localparam int  REF_WAIT_CYCLES = 1024;
    localparam int  REF_LATE_CYCLES = 600;
    localparam int  SYNC_CYCLES  = 2;
    localparam int  LATE_CYCLES    = 4;
    localparam int  HOLD_CYCLES  = 4;
    localparam int  QUIET_CYCLES = 10;

    int   checks   = 0;
    int   failures = 0;
    logic done     = 1'b0;

    logic running_rst_n = 1'b0;
    logic running_ref   = 1'b1;
    real  running_rp    = RP_Q40_OHM;
    real  running_force = -1.0;
    logic running_det, running_clk, running_on;

    logic dead_rst_n = 1'b0;
    logic dead_det, dead_clk, dead_on;
    logic dead_done  = 1'b0;

    logic late_rst_n = 1'b0;
    real  late_force = 0.0;
    logic late_det, late_clk, late_on;
    logic late_done  = 1'b0;

    logic coil_rst_n = 1'b0;
    logic coil_fault = 1'b1;
    logic coil_det, coil_clk, coil_on;
    logic coil_done  = 1'b0;

    logic reflate_rst_n = 1'b0;
    logic reflate_ref   = 1'b0;
    logic reflate_det, reflate_clk, reflate_on;
    logic reflate_done  = 1'b0;

    logic noref_rst_n = 1'b0;
    logic noref_det, noref_clk, noref_on;
    logic noref_done  = 1'b0;

    logic blip_rst_n = 1'b0;
    logic blip_fault = 1'b0;
    logic blip_det, blip_clk, blip_on;
    logic blip_done  = 1'b0;

    channel_model #(.CLOCK_HZ(CLOCK_HZ)) running (
        .rst_n       (running_rst_n),
        .fault       (1'b0),
        .ref_ok      (running_ref),
        .rp_ohm      (running_rp),
        .amp_force_v (running_force),
        .det         (running_det),
        .clk         (running_clk),
        .out_on      (running_on)
    );

    channel_model #(.CLOCK_HZ(CLOCK_HZ)) dead (
        .rst_n       (dead_rst_n),
        .fault       (1'b0),
        .ref_ok      (1'b1),
        .rp_ohm      (RP_Q40_OHM),
        .amp_force_v (0.0),
        .det         (dead_det),
        .clk         (dead_clk),
        .out_on      (dead_on)
    );

    channel_model #(.CLOCK_HZ(CLOCK_HZ)) late (
        .rst_n       (late_rst_n),
        .fault       (1'b0),
        .ref_ok      (1'b1),
        .rp_ohm      (RP_Q40_OHM),
        .amp_force_v (late_force),
        .det         (late_det),
        .clk         (late_clk),
        .out_on      (late_on)
    );

    channel_model #(.CLOCK_HZ(CLOCK_HZ)) coil (
        .rst_n       (coil_rst_n),
        .fault       (coil_fault),
        .ref_ok      (1'b1),
        .rp_ohm      (RP_Q40_OHM),
        .amp_force_v (-1.0),
        .det         (coil_det),
        .clk         (coil_clk),
        .out_on      (coil_on)
    );

    // A dead tank reads damped in the three below, so the end of blanking
    // shows as the output turning on.
    channel_model #(.CLOCK_HZ(CLOCK_HZ)) reflate (
        .rst_n       (reflate_rst_n),
        .fault       (1'b0),
        .ref_ok      (reflate_ref),
        .rp_ohm      (RP_Q40_OHM),
        .amp_force_v (0.0),
        .det         (reflate_det),
        .clk         (reflate_clk),
        .out_on      (reflate_on)
    );

    channel_model #(.CLOCK_HZ(CLOCK_HZ)) noref (
        .rst_n       (noref_rst_n),
        .fault       (1'b0),
        .ref_ok      (1'b0),
        .rp_ohm      (RP_Q40_OHM),
        .amp_force_v (0.0),
        .det         (noref_det),
        .clk         (noref_clk),
        .out_on      (noref_on)
    );

    channel_model #(.CLOCK_HZ(CLOCK_HZ)) blip (
        .rst_n       (blip_rst_n),
        .fault       (blip_fault),
        .ref_ok      (1'b1),
        .rp_ohm      (RP_Q40_OHM),
        .amp_force_v (0.0),
        .det         (blip_det),
        .clk         (blip_clk),
        .out_on      (blip_on)
    );

    task automatic report(input string name, input logic ok, input string detail);
        checks++;
        if (ok !== 1'b1)
            failures++;
        $display("logic_tb: %s  %4.1f kHz  %s (%s)", ok === 1'b1 ? "pass" : "FAIL",
                 CLOCK_HZ / 1.0e3, name, detail);
    endtask

    // A pulse on det that spans exactly the given number of rising clock
    // edges, forced on the model's own det so that the tap select follows.
    task automatic pulse_running_det(input logic level, input int edges);
        @(negedge running_clk);
        if (level)
            force running.model.det = 1'b1;
        else
            force running.model.det = 1'b0;
        repeat (edges) @(posedge running_clk);
        @(negedge running_clk);
        release running.model.det;
    endtask

    task automatic check_chatter(input logic level);
        int   baseline;
        logic held;

        for (int edges = 1; edges < HOLD_CYCLES; edges++) begin
            held   = running_on;
            baseline = running.changes;
            pulse_running_det(level, edges);
            repeat (QUIET_CYCLES) @(posedge running_clk);
            report($sformatf("det pulse over %0d clock edges rejected", edges),
                   running.changes == baseline && running_on === held && running_det === !level,
                   $sformatf("output %b, %0d output edges", running_on, running.changes - baseline));
        end

        // The pulse as long as the debounce must pass, or the rejections above
        // prove nothing about the override.
        held   = running_on;
        baseline = running.changes;
        pulse_running_det(level, HOLD_CYCLES);
        repeat (QUIET_CYCLES + HOLD_CYCLES) @(posedge running_clk);
        report($sformatf("det pulse over %0d clock edges accepted", HOLD_CYCLES),
               running.changes == baseline + 2 && running_on === held,
               $sformatf("%0d output edges", running.changes - baseline));
    endtask

    // ------------------------------------------------------------------------
    // Tank at Q 40 from power-up, target steps, reset
    // ------------------------------------------------------------------------

    real release_ns, step_ns;
    int  baseline;

    initial begin
        // power-up and blanking
        #(RESET_NS);
        @(negedge running_clk);
        running_rst_n = 1'b1;
        release_ns    = $realtime;
        baseline        = running.changes;
        #(BLANK_CYCLES * PERIOD_NS);
        report("blanking while the tank starts",
               running.changes == baseline && running_on === 1'b0,
               $sformatf("det high until %0.2f ms after release",
                         (running.det_fall_ns - release_ns) / MS));

        #(2.0 * MS);
        report("output off at Q 40", running_on === 1'b0 && running_det === 1'b0,
               $sformatf("det %b", running_det));

        // chatter with no target
        check_chatter(1'b1);

        // target arrives
        step_ns    = $realtime;
        baseline     = running.changes;
        running_rp = RP_Q13_OHM;
        #(SWITCH_NS);
        report("on within 40 tank cycles of the Q 13 step",
               running.changes == baseline + 1 && running_on === 1'b1,
               $sformatf("on after %0.3f ms", (running.rise_ns - step_ns) / MS));

        // chatter with the target present
        check_chatter(1'b0);

        // reference lost and restored with the target present
        @(negedge running_clk);
        baseline    = running.changes;
        running_ref = 1'b0;
        #((SYNC_CYCLES + HOLD_CYCLES + QUIET_CYCLES) * PERIOD_NS);
        report("held on while a reference is lost with a target",
               running.changes == baseline && running_on === 1'b1,
               $sformatf("output %b, %0d output edges", running_on, running.changes - baseline));
        @(negedge running_clk);
        running_ref = 1'b1;
        #((SYNC_CYCLES + HOLD_CYCLES + QUIET_CYCLES) * PERIOD_NS);
        report("held on once the reference returns with a target",
               running.changes == baseline && running_on === 1'b1,
               $sformatf("output %b, %0d output edges", running_on, running.changes - baseline));

        // target leaves
        step_ns    = $realtime;
        baseline     = running.changes;
        running_rp = RP_Q40_OHM;
        #(SWITCH_NS);
        report("off within 40 tank cycles of the Q 40 step",
               running.changes == baseline + 1 && running_on === 1'b0,
               $sformatf("off after %0.3f ms", (running.fall_ns - step_ns) / MS));

        // reference lost and restored with no target
        // The loss passes the synchroniser and the debounce like det.
        @(negedge running_clk);
        step_ns     = $realtime;
        baseline    = running.changes;
        running_ref = 1'b0;
        #((SYNC_CYCLES + HOLD_CYCLES + LATE_CYCLES) * PERIOD_NS);
        report("on once a reference is lost",
               running.changes == baseline + 1 && running_on === 1'b1,
               $sformatf("on %0.1f cycles after the loss", (running.rise_ns - step_ns) / PERIOD_NS));
        @(negedge running_clk);
        step_ns     = $realtime;
        running_ref = 1'b1;
        #((SYNC_CYCLES + HOLD_CYCLES + LATE_CYCLES) * PERIOD_NS);
        report("off once the reference returns",
               running.changes == baseline + 2 && running_on === 1'b0,
               $sformatf("off %0.1f cycles after the return", (running.fall_ns - step_ns) / PERIOD_NS));

        // reset with the output on
        running_rp = RP_Q13_OHM;
        #(SWITCH_NS);
        @(posedge running_clk);
        #(PERIOD_NS / 4.0);
        baseline        = running.changes;
        running_rst_n = 1'b0;
        #1;
        report("reset forces the output off at once",
               running_on === 1'b0 && running.changes == baseline + 1,
               $sformatf("output %b 1 ns after reset", running_on));

        repeat (HOLD_CYCLES + 1) @(posedge running_clk);
        @(negedge running_clk);
        running_rst_n = 1'b1;
        release_ns    = $realtime;
        baseline        = running.changes;
        #(BLANK_CYCLES * PERIOD_NS);
        report("blanking restarts after reset",
               running.changes == baseline && running_on === 1'b0 && running_det === 1'b1,
               $sformatf("det %b", running_det));

        // The target keeps det high, so the restarted blanking runs to its
        // timeout rather than ending at the minimum.
        #((TIMEOUT_CYCLES - BLANK_CYCLES - 1) * PERIOD_NS);
        report("blanking held while the tank reads damped",
               running.changes == baseline && running_on === 1'b0,
               $sformatf("output %b", running_on));

        #((LATE_CYCLES + 1) * PERIOD_NS);
        report("on after the restarted blanking's timeout",
               running.changes == baseline + 1 && running_on === 1'b1,
               $sformatf("on %0.1f cycles after release",
                         (running.rise_ns - release_ns) / PERIOD_NS));

        wait (dead_done && late_done && coil_done && reflate_done && noref_done && blip_done);
        done = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Dead oscillator from power-up
    // ------------------------------------------------------------------------

    real dead_release_ns;
    int  dead_baseline;

    initial begin
        #(RESET_NS);
        @(negedge dead_clk);
        dead_rst_n      = 1'b1;
        dead_release_ns = $realtime;
        dead_baseline     = dead.changes;
        #((TIMEOUT_CYCLES - 1) * PERIOD_NS);
        report("blanking with a dead oscillator",
               dead.changes == dead_baseline && dead_on === 1'b0 && dead_det === 1'b1,
               $sformatf("det %b", dead_det));

        #((LATE_CYCLES + 1) * PERIOD_NS);
        report("dead oscillator on after the blanking timeout",
               dead.changes == dead_baseline + 1 && dead_on === 1'b1,
               $sformatf("on %0.1f cycles after release",
                         (dead.rise_ns - dead_release_ns) / PERIOD_NS));
        dead_done = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Tank held at rest past the minimum blanking, as with IREF rising slowly
    // ------------------------------------------------------------------------

    real late_release_ns;
    int  late_baseline;

    initial begin
        #(RESET_NS);
        @(negedge late_clk);
        late_rst_n      = 1'b1;
        late_release_ns = $realtime;
        late_baseline   = late.changes;

        // The envelope starts from zero when the force is lifted.
        #((BLANK_CYCLES + 100) * PERIOD_NS);
        late_force = -1.0;
        #(4.0 * MS);
        report("no output pulse while the tank comes up late",
               late.changes == late_baseline && late_on === 1'b0 && late_det === 1'b0,
               $sformatf("%0d output edges, det low %0.2f ms after release",
                         late.changes - late_baseline,
                         (late.det_fall_ns - late_release_ns) / MS));
        late_done = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Coil fault flagged from power-up, then cleared
    // ------------------------------------------------------------------------

    real coil_release_ns, coil_clear_ns;
    int  coil_baseline;

    initial begin
        #(RESET_NS);
        @(negedge coil_clk);
        coil_rst_n      = 1'b1;
        coil_release_ns = $realtime;
        coil_baseline   = coil.changes;

        #((BLANK_CYCLES - 1) * PERIOD_NS);
        report("blanking with a coil fault",
               coil.changes == coil_baseline && coil_on === 1'b0,
               $sformatf("output %b", coil_on));

        #((LATE_CYCLES + 1) * PERIOD_NS);
        report("coil fault on after the minimum blanking",
               coil.changes == coil_baseline + 1 && coil_on === 1'b1,
               $sformatf("on %0.1f cycles after release",
                         (coil.rise_ns - coil_release_ns) / PERIOD_NS));

        // The tank runs at Q 40 under the fault, so clearing it turns the
        // output off after the synchroniser and the debounce.
        @(negedge coil_clk);
        coil_fault    = 1'b0;
        coil_clear_ns = $realtime;
        #((2 + HOLD_CYCLES + LATE_CYCLES) * PERIOD_NS);
        report("off once the coil fault clears",
               coil.changes == coil_baseline + 2 && coil_on === 1'b0,
               $sformatf("off %0.1f cycles after the fault cleared",
                         (coil.fall_ns - coil_clear_ns) / PERIOD_NS));
        coil_done = 1'b1;
    end

    // ------------------------------------------------------------------------
    // References valid late, with a dead tank
    // ------------------------------------------------------------------------

    // Neither the minimum blanking nor its timeout may count before the
    // references read valid, so the timeout ends blanking TIMEOUT_CYCLES
    // after they do.
    real reflate_valid_ns;
    int  reflate_baseline;

    initial begin
        #(RESET_NS);
        @(negedge reflate_clk);
        reflate_rst_n    = 1'b1;
        reflate_baseline = reflate.changes;
        #(REF_LATE_CYCLES * PERIOD_NS);
        @(negedge reflate_clk);
        reflate_ref      = 1'b1;
        reflate_valid_ns = $realtime;

        #((SYNC_CYCLES + TIMEOUT_CYCLES - 2) * PERIOD_NS);
        report("blanking counts only once the references are valid",
               reflate.changes == reflate_baseline && reflate_on === 1'b0,
               $sformatf("output %b", reflate_on));

        #((LATE_CYCLES + 2) * PERIOD_NS);
        report("late references, on at the blanking timeout",
               reflate.changes == reflate_baseline + 1 && reflate_on === 1'b1,
               $sformatf("on %0.1f cycles after the references",
                         (reflate.rise_ns - reflate_valid_ns) / PERIOD_NS));
        reflate_done = 1'b1;
    end

    // ------------------------------------------------------------------------
    // References never valid
    // ------------------------------------------------------------------------

    real noref_release_ns;
    int  noref_baseline;

    initial begin
        #(RESET_NS);
        @(negedge noref_clk);
        noref_rst_n      = 1'b1;
        noref_release_ns = $realtime;
        noref_baseline   = noref.changes;

        #((REF_WAIT_CYCLES - 2) * PERIOD_NS);
        report("blanking while the references stay invalid",
               noref.changes == noref_baseline && noref_on === 1'b0,
               $sformatf("output %b", noref_on));

        #((LATE_CYCLES + 2) * PERIOD_NS);
        report("missing references, on after the reference wait",
               noref.changes == noref_baseline + 1 && noref_on === 1'b1,
               $sformatf("on %0.1f cycles after release",
                         (noref.rise_ns - noref_release_ns) / PERIOD_NS));
        noref_done = 1'b1;
    end

    // ------------------------------------------------------------------------
    // One-clock FAULT pulse after the minimum blanking, dead tank
    // ------------------------------------------------------------------------

    // Only a held fault may end blanking early, so the pulse leaves it to
    // run to the timeout.
    real blip_release_ns;
    int  blip_baseline;

    initial begin
        #(RESET_NS);
        @(negedge blip_clk);
        blip_rst_n      = 1'b1;
        blip_release_ns = $realtime;
        blip_baseline   = blip.changes;

        #((BLANK_CYCLES + 10) * PERIOD_NS);
        @(negedge blip_clk);
        blip_fault = 1'b1;
        @(negedge blip_clk);
        blip_fault = 1'b0;

        #((TIMEOUT_CYCLES - BLANK_CYCLES - 14) * PERIOD_NS);
        report("one-clock fault pulse does not end blanking",
               blip.changes == blip_baseline && blip_on === 1'b0,
               $sformatf("output %b, %0d output edges", blip_on, blip.changes - blip_baseline));

        #((LATE_CYCLES + 6) * PERIOD_NS);
        report("on at the blanking timeout after the fault pulse",
               blip.changes == blip_baseline + 1 && blip_on === 1'b1,
               $sformatf("on %0.1f cycles after release",
                         (blip.rise_ns - blip_release_ns) / PERIOD_NS));
        blip_done = 1'b1;
    end

endmodule

// ----------------------------------------------------------------------------
// Slowest, typical and fastest clock
// ----------------------------------------------------------------------------

module logic_tb;

    localparam real LIMIT_NS = 60.0e6;

    logic_scenario #(.CLOCK_HZ(28.7e3)) slowest ();
    logic_scenario #(.CLOCK_HZ(40.0e3)) typical ();
    logic_scenario #(.CLOCK_HZ(54.7e3)) fastest ();

    initial begin
        wait (slowest.done && typical.done && fastest.done);
        $display("logic_tb: done, %0d checks, %0d failed",
                 slowest.checks + typical.checks + fastest.checks,
                 slowest.failures + typical.failures + fastest.failures);
        $finish(0);
    end

    // A model whose clock never runs would otherwise keep the run going.
    initial begin
        #(LIMIT_NS);
        $display("logic_tb: stopped at %0.0f ms with checks still waiting", LIMIT_NS / 1.0e6);
        $finish(0);
    end

endmodule
