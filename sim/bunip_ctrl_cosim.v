// ============================================================================
// bunip_ctrl_cosim.v    bunip_ctrl with vector ports for d_cosim
// ============================================================================

// ngspice's Verilator shim reorders scalar ports, so the co-simulated
// controller takes one input vector and drives one output vector.
module bunip_ctrl_cosim (
    input  logic [4:0] inputs,
    output logic [0:0] outputs
);

    bunip_ctrl core (
        .clk    (inputs[0]),
        .rst_n  (inputs[1]),
        .det    (inputs[2]),
        .fault  (inputs[3]),
        .ref_ok (inputs[4]),
        .out_on (outputs[0])
    );

endmodule
