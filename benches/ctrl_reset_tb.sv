// ============================================================================
// ctrl_reset_tb.sv      unknown output of bunip_ctrl around reset
// ============================================================================

`timescale 1ns/1ps

module ctrl_reset_tb;

    localparam real CLOCK_HZ        = 40.0e3;
    localparam real RESET_EDGE_NS   = 1.0;
    localparam real RESET_HOLD_NS   = 5000.0;
    localparam int  CHECKED_CYCLES  = 200;

    localparam real PERIOD_NS  = 1.0e9 / CLOCK_HZ;
    localparam real RELEASE_NS = RESET_EDGE_NS + RESET_HOLD_NS;
    localparam real LAST_NS    = RELEASE_NS + CHECKED_CYCLES * PERIOD_NS;

    // Every register of the controller starts unknown, as Icarus leaves it.
    // The clock is held low and RST_N high until the reset edge, so no
    // clock edge can define a flop before reset does.
    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic det   = 1'b1;
    logic fault = 1'b0;
    logic ref_ok = 1'b1;
    logic out_on;

    bunip_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .det    (det),
        .fault  (fault),
        .ref_ok (ref_ok),
        .out_on (out_on)
    );

    // reset and clock
    initial begin
        #(RESET_EDGE_NS) rst_n = 1'b0;
        #(RESET_HOLD_NS) rst_n = 1'b1;

        // Clock edges fall half a nanosecond off the sampling grid.
        #(PERIOD_NS / 2.0 + 0.5);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0) clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    // output on a 1 ns grid
    int  points   = 0;
    int  unknowns = 0;
    real first_unknown_ns = 0.0;

    initial begin
        #(RESET_EDGE_NS + 1.0);
        while ($realtime <= LAST_NS) begin
            points++;
            if ($isunknown(out_on)) begin
                if (unknowns == 0)
                    first_unknown_ns = $realtime;
                unknowns++;
            end
            #1;
        end

        if (unknowns > 0)
            $display("ctrl_reset_tb: first unknown at %0.1f ns", first_unknown_ns);
        $display("ctrl_reset_tb: done, %0d points, %0d unknown", points, unknowns);
        $finish(0);
    end

endmodule
