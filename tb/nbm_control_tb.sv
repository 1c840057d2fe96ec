// ============================================================================
// nbm_control_tb.sv
// Self-checking bench of the conversion control
// ============================================================================

`timescale 1ns / 1ps

module nbm_control_tb;

    // ------------------------------------------------------------------------
    // Timing of the ring model
    // ------------------------------------------------------------------------

    localparam realtime CELL    = 22ns;   // cell delay at typical
    localparam realtime HANDOFF = 0.3ns;  // previous tap falls after the next rises
    localparam realtime PARK    = 0.2ns;  // ring reset to pulse parked in cell 0
    localparam realtime HOLD    = 300ns;  // CODE watched after READY

    logic        EN;
    logic        START;
    logic        FIRE;
    logic [15:0] TAP;
    logic [7:0]  CODE;
    logic        READY;
    logic        NRST;

    int   expected_code;
    int   expected_edges_to_ready;
    logic expected_valid;

    int failures          = 0;
    int cases             = 0;
    int overflow_failures = 0;
    bit near_full_scale   = 0;

    nbm_control dut (
        .EN    (EN),
        .START (START),
        .FIRE  (FIRE),
        .TAP   (TAP),
        .CODE  (CODE),
        .READY (READY),
        .NRST  (NRST)
    );

    nbm_control_model model (
        .EN                      (EN),
        .START                   (START),
        .FIRE                    (FIRE),
        .TAP                     (TAP),
        .NRST                    (NRST),
        .expected_code           (expected_code),
        .expected_edges_to_ready (expected_edges_to_ready),
        .expected_valid          (expected_valid)
    );

    // ------------------------------------------------------------------------
    // Ring model
    // ------------------------------------------------------------------------
    // Cell j fires one cell delay after cell j-1 and clears it HANDOFF later.
    // The neuron output falls as soon as the release is withdrawn.

    realtime release_time;

    initial TAP = 16'h0001;

    always @(posedge NRST) begin : ring
        realtime wait_time;
        release_time = $realtime;
        wait_time    = CELL;
        for (int j = 1; ; j++) begin
            #(wait_time);
            TAP[j % 16] = 1'b1;
            #(HANDOFF);
            TAP[(j - 1) % 16] = 1'b0;
            wait_time = CELL - HANDOFF;
        end
    end

    always @(negedge NRST) begin
        disable ring;
        FIRE = 1'b0;
        #(PARK);
        TAP = 16'h0001;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic fail(input string what);
        failures++;
        if (near_full_scale) overflow_failures++;
        $display("FAIL at %.3f ns: %s", $realtime / 1ns, what);
    endtask

    task automatic check_known(input string where);
        // Reduction XOR is unknown if any bit is, and avoids $isunknown on a
        // concatenation, which Icarus misreads.
        if ((^{CODE, READY, NRST}) === 1'bx) fail({"unknown output ", where});
    endtask

    task automatic pulse_start();
        START = 1'b1;
        #120ns;
        check_known("with START high");
        if (READY !== 1'b0 || CODE !== 8'd0 || NRST !== 1'b0)
            fail("START high does not hold the converter in reset");
        START = 1'b0;
        #1ps;
        if (NRST !== 1'b1) fail("falling START does not release the ring");
    endtask

    // One conversion with FIRE at a time after release; a negative time means
    // no FIRE at all, an input above full scale.
    task automatic convert(input realtime fire_after, input string label);
        int code_at_ready;
        cases++;
        pulse_start();
        if (fire_after >= 0) begin
            fork
                begin
                    #(fire_after);
                    if (NRST === 1'b1) FIRE = 1'b1;
                end
            join_none
        end
        fork : wait_ready
            @(posedge READY);
            #(300 * CELL);
        join_any
        disable wait_ready;
        if (READY !== 1'b1) begin
            fail({label, ": READY never rose"});
            disable fork;
            return;
        end
        if (!expected_valid) begin
            fail({label, ": READY before the model's result"});
        end else begin
            if (CODE !== 8'(expected_code))
                fail($sformatf("%s: CODE %0d, expected %0d", label, CODE, expected_code));
            if (model.fired && model.edges_after_fire != expected_edges_to_ready)
                fail($sformatf("%s: READY after %0d tap edges, expected %0d",
                               label, model.edges_after_fire, expected_edges_to_ready));
        end
        code_at_ready = CODE;
        #2ns;
        if (NRST !== 1'b0) fail({label, ": ring not held in reset after READY"});
        repeat (int'(HOLD / 1ns)) begin
            #1ns;
            if (CODE !== 8'(code_at_ready) || READY !== 1'b1) begin
                fail({label, ": result not held until the next START"});
                break;
            end
        end
        check_known(label);
        disable fork;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        EN    = 1'b0;
        START = 1'b0;
        FIRE  = 1'b0;
        #50ns;
        check_known("with EN low");
        EN = 1'b1;
        #50ns;
        check_known("after EN");

        // FIRE before and after every tap edge
        // Codes 241 to 255 are counted apart, because a counter that
        // overflows early reads 255 there.
        for (int n = 0; n <= 256; n++) begin
            near_full_scale = (n >= 241);
            convert((n + 1) * CELL - 0.1ns, $sformatf("n=%0d, FIRE 0.1 ns before an edge", n));
            convert((n + 1) * CELL - 0.5ns, $sformatf("n=%0d, FIRE 0.5 ns before an edge", n));
            convert((n + 1) * CELL - 1.0ns, $sformatf("n=%0d, FIRE 1 ns before an edge", n));
            if (n > 0) begin
                convert(n * CELL + 0.1ns, $sformatf("n=%0d, FIRE 0.1 ns after an edge", n));
                convert(n * CELL + 0.5ns, $sformatf("n=%0d, FIRE 0.5 ns after an edge", n));
                convert(n * CELL + 1.0ns, $sformatf("n=%0d, FIRE 1 ns after an edge", n));
            end
        end

        near_full_scale = 0;

        // Above full scale
        convert(-1.0, "no FIRE");
        convert(300 * CELL, "FIRE after the 256th delay");

        // Abort by a second START
        cases++;
        pulse_start();
        #(50 * CELL + 3ns);
        START = 1'b1;
        #2ns;
        if (NRST !== 1'b0 || READY !== 1'b0) fail("second START does not abort");
        START = 1'b0;
        #1ns;
        convert(77 * CELL + 0.5ns, "n=77 after an abort");

        // EN dropped in a conversion
        cases++;
        pulse_start();
        #(120 * CELL + 5ns);
        EN = 1'b0;
        #5ns;
        check_known("EN dropped");
        if (NRST !== 1'b0 || READY !== 1'b0 || CODE !== 8'd0)
            fail("EN low does not reset the control");
        #200ns;
        EN = 1'b1;
        #50ns;
        convert(100 * CELL + 0.5ns, "n=100 after EN dropped");

        // EN dropped with a result held
        cases++;
        convert(33 * CELL + 0.5ns, "n=33 before EN dropped");
        EN = 1'b0;
        #1ns;
        if (READY !== 1'b0 || CODE !== 8'd0) fail("EN low does not clear the result");
        EN = 1'b1;
        #50ns;

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $display("overflow_failures = %0d", overflow_failures);
        $finish;
    end

endmodule
