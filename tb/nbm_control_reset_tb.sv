// ============================================================================
// nbm_control_reset_tb.sv
// Reset test that counts unknown outputs
// ============================================================================
// Every data input is unknown while EN is low, as at power-up before the
// pads settle. Each output bit that is not 0 or 1 at a check counts once.

`timescale 1ns / 1ps

module nbm_control_reset_tb;

    logic        EN;
    logic        START;
    logic        FIRE;
    logic [15:0] TAP;
    logic [7:0]  CODE;
    logic        READY;
    logic        NRST;

    int unknown = 0;

    nbm_control dut (
        .EN    (EN),
        .START (START),
        .FIRE  (FIRE),
        .TAP   (TAP),
        .CODE  (CODE),
        .READY (READY),
        .NRST  (NRST)
    );

    task automatic count_unknown(input string where);
        logic [9:0] outputs;
        outputs = {CODE, READY, NRST};
        foreach (outputs[i]) begin
            if ($isunknown(outputs[i])) begin
                unknown++;
                $display("UNKNOWN %s: output bit %0d", where, i);
            end
        end
    endtask

    initial begin
        EN    = 1'b0;
        START = 1'bx;
        FIRE  = 1'bx;
        TAP   = 16'hxxxx;
        #10ns;
        count_unknown("EN low, inputs unknown");

        START = 1'b0;
        FIRE  = 1'b0;
        TAP   = 16'h0001;
        #10ns;
        count_unknown("EN low, inputs known");

        EN = 1'b1;
        #10ns;
        count_unknown("EN high before START");

        START = 1'b1;
        #10ns;
        count_unknown("START high");

        START = 1'b0;
        #10ns;
        count_unknown("released");

        EN = 1'b0;
        #10ns;
        count_unknown("EN low again");

        $display("unknown_after_reset = %0d", unknown);
        $finish;
    end

endmodule
