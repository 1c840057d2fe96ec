// ============================================================================
// nbm_control.sv
// Clockless conversion control of the bias-current monitor
// ============================================================================

`timescale 1ns / 1ps

module nbm_control (
    input  logic        EN,
    input  logic        START,
    input  logic        FIRE,
    input  logic [15:0] TAP,
    output logic [7:0]  CODE,
    output logic        READY,
    output logic        NRST
);

    // ------------------------------------------------------------------------
    // Start, abort and release
    // ------------------------------------------------------------------------
    // The neuron and the ring are released together by the run flop. START high
    // masks it at once, so a second START aborts a conversion in progress.

    logic run;
    logic done;
    logic stop;
    logic clear;
    logic fired;

    assign stop  = done | ~EN;
    assign clear = START | ~EN;

    always_ff @(negedge START or posedge stop) begin
        if (stop) run <= 1'b0;
        else      run <= 1'b1;
    end

    assign NRST = run & ~START;

    // ------------------------------------------------------------------------
    // Loop counters
    // ------------------------------------------------------------------------
    // Counter A counts tap 0 rising and counter B tap 8 rising. The fifth bit
    // holds the count past sixteen loops, so neither wraps before full scale.
    // Their outputs settle SETTLE after the tap edge in simulation, as a ripple
    // counter's do, so the benches meet the race that the choice of counter
    // guards against. Synthesis reads the RTL with --ignore-timing.

    localparam realtime SETTLE = 0.5ns;

    logic [4:0] ripple_a;
    logic [4:0] ripple_b;
    logic [4:0] count_a;
    logic [4:0] count_b;
    logic       overrange;

    always_ff @(posedge TAP[0] or negedge NRST) begin
        if (!NRST)                  ripple_a <= 5'd0;
        else if (ripple_a != 5'd31) ripple_a <= ripple_a + 5'd1;
    end

    always_ff @(posedge TAP[8] or negedge NRST) begin
        if (!NRST)                  ripple_b <= 5'd0;
        else if (ripple_b != 5'd31) ripple_b <= ripple_b + 5'd1;
    end

    assign #(SETTLE) count_a = ripple_a;
    assign #(SETTLE) count_b = ripple_b;

    // The 256th cell delay is the sixteenth rise of tap 0 after launch.
    always_ff @(posedge TAP[0] or posedge clear) begin
        if (clear)                                    overrange <= 1'b0;
        else if (NRST && !fired && ripple_a == 5'd15) overrange <= 1'b1;
    end

    // ------------------------------------------------------------------------
    // Capture on FIRE
    // ------------------------------------------------------------------------

    logic [15:0] tap_held;
    logic [4:0]  a_held;
    logic [4:0]  b_held;

    always_ff @(posedge FIRE or posedge clear) begin
        if (clear) begin
            fired    <= 1'b0;
            tap_held <= 16'd0;
            a_held   <= 5'd0;
            b_held   <= 5'd0;
        end else if (NRST && !fired && !overrange) begin
            fired    <= 1'b1;
            tap_held <= TAP;
            a_held   <= count_a;
            b_held   <= count_b;
        end
    end

    // ------------------------------------------------------------------------
    // Encoder
    // ------------------------------------------------------------------------
    // The position is the last high tap before a low one. Counter A is read in
    // the middle half of the loop and counter B, less its half loop, elsewhere,
    // so the counter read was stable for at least four cell delays.

    logic [3:0] position;
    logic [4:0] loops;
    logic [9:0] count;

    always_comb begin
        position = 4'd0;
        for (int k = 0; k < 16; k++) begin
            if (tap_held[k] && !tap_held[(k + 1) % 16]) position = 4'(k);
        end
    end

    always_comb begin
        if (position >= 4'd4 && position <= 4'd11) loops = a_held;
        else if (position >= 4'd12)                loops = (b_held == 5'd0) ? 5'd0 : b_held - 5'd1;
        else                                       loops = b_held;
        count = {1'b0, loops, 4'd0} + {6'd0, position};
    end

    assign CODE = (overrange || count > 10'd255) ? 8'd255
                : fired                           ? count[7:0]
                :                                   8'd0;

    // ------------------------------------------------------------------------
    // Ready
    // ------------------------------------------------------------------------
    // READY rises on the second rising tap edge after FIRE. Even and odd taps
    // alternate, so one flop pair on each parity counts the two edges.

    logic even_taps;
    logic odd_taps;
    logic first_even;
    logic first_odd;
    logic second_even;
    logic second_odd;

    assign even_taps = |(TAP & 16'h5555);
    assign odd_taps  = |(TAP & 16'hAAAA);

    always_ff @(posedge even_taps or posedge clear) begin
        if (clear) begin
            first_even  <= 1'b0;
            second_even <= 1'b0;
        end else begin
            first_even  <= fired;
            second_even <= second_even | first_odd;
        end
    end

    always_ff @(posedge odd_taps or posedge clear) begin
        if (clear) begin
            first_odd  <= 1'b0;
            second_odd <= 1'b0;
        end else begin
            first_odd  <= fired;
            second_odd <= second_odd | first_even;
        end
    end

    assign READY = second_even | second_odd | overrange;
    assign done  = READY;

endmodule
