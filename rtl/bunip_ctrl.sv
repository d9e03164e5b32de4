// ============================================================================
// bunip_ctrl.sv         output control: sync, blanking, debounce
// ============================================================================

module bunip_ctrl #(
    parameter int BLANK_CYCLES   = 128,
    parameter int TIMEOUT_CYCLES = 384,
    parameter int HOLD_CYCLES    = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic det,
    input  logic fault,
    output logic out_on
);

    localparam int BLANK_WIDTH = $clog2(TIMEOUT_CYCLES);
    localparam int HOLD_WIDTH  = $clog2(HOLD_CYCLES);

    // det and fault synchronisers
    logic det_meta, det_sync;
    logic fault_meta, fault_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            det_meta   <= 1'b0;
            det_sync   <= 1'b0;
            fault_meta <= 1'b0;
            fault_sync <= 1'b0;
        end else begin
            det_meta   <= det;
            det_sync   <= det_meta;
            fault_meta <= fault;
            fault_sync <= fault_meta;
        end
    end

    // debounce
    // A coil fault reads as a damped tank. The debounced state runs during
    // blanking too, so it is settled when blanking ends.
    logic                  damped;
    logic [HOLD_WIDTH-1:0] hold_count;
    logic                  det_held;

    assign damped = det_sync | fault_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold_count <= '0;
            det_held   <= 1'b0;
        end else if (damped == det_held) begin
            hold_count <= '0;
        end else if (hold_count == HOLD_WIDTH'(HOLD_CYCLES - 1)) begin
            hold_count <= '0;
            det_held   <= damped;
        end else begin
            hold_count <= hold_count + 1'b1;
        end
    end

    // blanking after reset
    // Blanking lasts at least BLANK_CYCLES and then ends once the tank reads
    // undamped or a coil fault is flagged. A tank that comes up late (IREF
    // still rising) would otherwise read as a target. A tank that never
    // starts ends it at TIMEOUT_CYCLES and turns the output on.
    logic [BLANK_WIDTH-1:0] blank_count;
    logic                   blank_done;
    logic                   blank_min;

    assign blank_min = blank_count >= BLANK_WIDTH'(BLANK_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            blank_count <= '0;
            blank_done  <= 1'b0;
        end else if (!blank_done) begin
            blank_count <= blank_count + 1'b1;
            if ((blank_min && (!det_held || fault_sync))
                    || blank_count == BLANK_WIDTH'(TIMEOUT_CYCLES - 1))
                blank_done <= 1'b1;
        end
    end

    // output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            out_on <= 1'b0;
        else
            out_on <= blank_done & det_held;
    end

endmodule
