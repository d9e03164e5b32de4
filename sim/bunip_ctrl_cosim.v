// ============================================================================
// bunip_ctrl_cosim.v    bunip_ctrl with vector ports for d_cosim
// ============================================================================

// ngspice's Verilator shim reorders scalar ports, so the co-simulated
// controller takes one input vector and drives one output vector.
module bunip_ctrl_cosim (
    input  logic [7:0] inputs,
    output logic [7:0] outputs
);

    // RST_N is low from time 0, where Verilator sees no falling edge, and the
    // trim register's own clock does not run, so it would keep its initial
    // zero. The core's reset is held high until the first clock edge, which
    // then gives it the falling edge.
    logic primed = 1'b0;

    always_ff @(posedge inputs[0])
        primed <= 1'b1;

    bunip_ctrl core (
        .clk      (inputs[0]),
        .rst_n    (inputs[1] | !primed),
        .det      (inputs[2]),
        .fault    (inputs[3]),
        .ref_ok   (inputs[4]),
        .trim_clk (inputs[5]),
        .trim_en  (inputs[6]),
        .trim_in  (inputs[7]),
        .out_on   (outputs[0]),
        .trim     (outputs[6:1]),
        .trim_out (outputs[7])
    );

endmodule
