// ============================================================================
// bunip_ctrl.sv         output control: sync, blanking, debounce
// ============================================================================

module bunip_ctrl #(
    parameter int BLANK_CYCLES    = 128,
    parameter int TIMEOUT_CYCLES  = 384,
    parameter int HOLD_CYCLES     = 4,
    parameter int REF_WAIT_CYCLES = 1024
) (
    input  logic clk,
    input  logic rst_n,
    input  logic det,
    input  logic fault,
    input  logic ref_ok,
    output logic out_on
);

    localparam int BLANK_WIDTH = $clog2(TIMEOUT_CYCLES);
    localparam int HOLD_WIDTH  = $clog2(HOLD_CYCLES);
    localparam int WAIT_WIDTH  = $clog2(REF_WAIT_CYCLES);

    // synchronisers
    logic det_meta, det_sync;
    logic fault_meta, fault_sync;
    logic ref_meta, ref_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            det_meta   <= 1'b0;
            det_sync   <= 1'b0;
            fault_meta <= 1'b0;
            fault_sync <= 1'b0;
            ref_meta   <= 1'b0;
            ref_sync   <= 1'b0;
        end else begin
            det_meta   <= det;
            det_sync   <= det_meta;
            fault_meta <= fault;
            fault_sync <= fault_meta;
            ref_meta   <= ref_ok;
            ref_sync   <= ref_meta;
        end
    end

    // debounce
    // A coil fault or a missing reference reads as a damped tank. The
    // debounced state runs during blanking too, so it is settled when
    // blanking ends.
    logic                  damped;
    logic [HOLD_WIDTH-1:0] hold_count;
    logic                  det_held;

    assign damped = det_sync | fault_sync | !ref_sync;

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

    // The coil fault has a debounce of its own, because it alone may end
    // blanking early, and a one-clock pulse must not.
    logic [HOLD_WIDTH-1:0] fault_count;
    logic                  fault_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fault_count <= '0;
            fault_held  <= 1'b0;
        end else if (fault_sync == fault_held) begin
            fault_count <= '0;
        end else if (fault_count == HOLD_WIDTH'(HOLD_CYCLES - 1)) begin
            fault_count <= '0;
            fault_held  <= fault_sync;
        end else begin
            fault_count <= fault_count + 1'b1;
        end
    end

    // blanking after reset
    // Blanking counts only while both references read valid, and restarts
    // when one drops. Once they have held for BLANK_CYCLES it ends as soon as
    // the tank reads undamped or a coil fault is held, and at TIMEOUT_CYCLES
    // whatever the tank reads. References that stay invalid for
    // REF_WAIT_CYCLES in all end it too, and the output then turns on.
    logic [BLANK_WIDTH-1:0] blank_count;
    logic [WAIT_WIDTH-1:0]  wait_count;
    logic                   blank_done;
    logic                   blank_min;

    assign blank_min = blank_count >= BLANK_WIDTH'(BLANK_CYCLES - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            blank_count <= '0;
            wait_count  <= '0;
            blank_done  <= 1'b0;
        end else if (!blank_done) begin
            if (!ref_sync) begin
                blank_count <= '0;
                wait_count  <= wait_count + 1'b1;
                if (wait_count == WAIT_WIDTH'(REF_WAIT_CYCLES - 1))
                    blank_done <= 1'b1;
            end else begin
                blank_count <= blank_count + 1'b1;
                if ((blank_min && (!det_held || fault_held))
                        || blank_count == BLANK_WIDTH'(TIMEOUT_CYCLES - 1))
                    blank_done <= 1'b1;
            end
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
