// ============================================================================
// bunip_ctrl.sv         output control: sync, blanking, debounce
// ============================================================================

module bunip_ctrl #(
    parameter int BLANK_CYCLES = 128,
    parameter int HOLD_CYCLES  = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic det,
    output logic out_on
);

    localparam int BLANK_WIDTH = $clog2(BLANK_CYCLES);
    localparam int HOLD_WIDTH  = $clog2(HOLD_CYCLES);

    // det synchroniser
    logic det_meta, det_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            det_meta <= 1'b0;
            det_sync <= 1'b0;
        end else begin
            det_meta <= det;
            det_sync <= det_meta;
        end
    end

    // blanking after reset
    logic [BLANK_WIDTH-1:0] blank_count;
    logic                   blank_done;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            blank_count <= '0;
            blank_done  <= 1'b0;
        end else if (!blank_done) begin
            blank_count <= blank_count + 1'b1;
            if (blank_count == BLANK_WIDTH'(BLANK_CYCLES - 1))
                blank_done <= 1'b1;
        end
    end

    // debounce
    // The debounced state runs during blanking too, so a tank that never
    // starts turns the output on at the first cycle after blanking.
    logic [HOLD_WIDTH-1:0] hold_count;
    logic                  det_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold_count <= '0;
            det_held   <= 1'b0;
        end else if (det_sync == det_held) begin
            hold_count <= '0;
        end else if (hold_count == HOLD_WIDTH'(HOLD_CYCLES - 1)) begin
            hold_count <= '0;
            det_held   <= det_sync;
        end else begin
            hold_count <= hold_count + 1'b1;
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
