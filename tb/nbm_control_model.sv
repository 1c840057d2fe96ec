// ============================================================================
// nbm_control_model.sv
// Behavioural reference of the conversion control
// ============================================================================
// Counts the cell delays that elapse between release and FIRE directly from
// the tap edges, with no loop counter and no encoder, and predicts READY.

`timescale 1ns / 1ps

module nbm_control_model (
    input  logic        EN,
    input  logic        START,
    input  logic        FIRE,
    input  logic [15:0] TAP,
    input  logic        NRST,
    output int          expected_code,
    output int          expected_edges_to_ready,
    output logic        expected_valid
);

    // ------------------------------------------------------------------------
    // Elapsed cell delays
    // ------------------------------------------------------------------------

    int   elapsed;
    logic fired;
    int   edges_after_fire;

    initial begin
        elapsed          = 0;
        fired            = 1'b0;
        edges_after_fire = 0;
        expected_valid   = 1'b0;
    end

    always @(posedge NRST) begin
        elapsed          = 0;
        fired            = 1'b0;
        edges_after_fire = 0;
        expected_valid   = 1'b0;
    end

    always @(posedge START or negedge EN) begin
        expected_valid = 1'b0;
        fired          = 1'b0;
    end

    for (genvar k = 0; k < 16; k++) begin : edge_watch
        always @(posedge TAP[k]) begin
            if (NRST === 1'b1) begin
                if (!fired && !expected_valid) begin
                    elapsed = elapsed + 1;
                    if (elapsed == 256) begin
                        expected_code           = 255;
                        expected_edges_to_ready = 0;
                        expected_valid          = 1'b1;
                    end
                end else if (fired) begin
                    edges_after_fire = edges_after_fire + 1;
                end
            end
        end
    end

    always @(posedge FIRE) begin
        if (NRST === 1'b1 && !fired && !expected_valid) begin
            fired                   = 1'b1;
            expected_code           = (elapsed > 255) ? 255 : elapsed;
            expected_edges_to_ready = 2;
            expected_valid          = 1'b1;
        end
    end

endmodule
