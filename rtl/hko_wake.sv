`timescale 1ns/1ps

module hko_wake (
    input  logic rst_n,
    input  logic en,
    input  logic lf,
    input  logic clk_raw,
    output logic core_en,
    output logic core_lf,
    output logic clk_out,
    output logic clock_ok
);

    logic       busy;
    logic       en_capture;
    logic       en_sync;
    logic [4:0] count;
    logic       count_ok;
    logic       gate;
    logic       stop;
    logic       en_clear;
    logic       holding;
    logic       start_lf;
    logic       fall_lf;
    logic       fall_lf_before;
    logic       moved;
    logic       count_lf;
    logic       range_moved;

    // A start from core_en counts three edges more than a restart after an en-low pulse,
    // because the reference is still settling over the first three clk_raw periods.
    localparam logic [4:0] READY   = 5'd11;
    localparam logic [4:0] RESTART = READY - 5'd7;
    localparam logic [4:0] HOLD    = 5'd31;

    // edges from a range change to clock_ok
    // Into 1 MHz the m2 gates switched back onto vg draw their charge from it, and the first
    // edge and period come late at ff 105 C, so one more edge is counted than after a restart.
    // Into 32.768 kHz the first half period outlasts that settling.
    localparam int INTO_FAST_EDGES = 10;
    localparam int INTO_SLOW_EDGES = 9;
    localparam logic [4:0] INTO_FAST = READY + 5'd2 - 5'(INTO_FAST_EDGES);
    localparam logic [4:0] INTO_SLOW = READY + 5'd2 - 5'(INTO_SLOW_EDGES);

    // core enable and reset
    // busy reaches its own reset through core_en. The loop is stable because that reset only
    // drives busy low, and timing analysis needs the reset-to-output arc of busy disabled.
    assign core_en  = rst_n && (en || busy);
    assign stop     = !rst_n || !core_en;
    assign en_clear = stop || !en;

    // range at the last start
    // While the core is stopped, rst_n low included, core_lf follows lf, so every wake starts
    // cold in the selected range. The range state below is held relative to this value, so its
    // cleared state means no change and a start loads nothing from lf.
    always_latch
        if (stop)
            start_lf = lf;

    // lf on the falling edge
    // lf is asynchronous and is taken by one flop on each edge, fall_lf here and count_ok on the
    // rising edge. Each has at least a 400 ns phase to resolve before another register samples
    // it, against a resolution time constant well under 1 ns, so there is no second stage, which
    // would cost a half period and push the hand-off past 1.5 periods. Within the low phase a late
    // resolution of fall_lf only delays the gate and core_lf, while clk_raw holds clk_out low.
    always_ff @(negedge clk_raw or posedge stop)
        if (stop) begin
            fall_lf        <= 1'b0;
            fall_lf_before <= 1'b0;
        end else begin
            fall_lf        <= lf ^ start_lf;
            fall_lf_before <= fall_lf;
        end

    // range hand-off
    // While the gate is open count_lf equals moved, so core_lf can only move once the gate has
    // closed, in the low phase that saw the change.
    always_latch
        if (stop)
            moved = 1'b0;
        else if (!clk_raw)
            moved = gate ? count_lf : fall_lf;

    assign core_lf = start_lf ^ moved;

    // en synchroniser
    // The first stage clears as soon as en goes low, so an en-low pulse shorter than a
    // clk_raw period still reaches en_sync.
    always_ff @(posedge clk_raw or posedge en_clear)
        if (en_clear) en_capture <= 1'b0;
        else          en_capture <= 1'b1;

    always_ff @(posedge clk_raw or posedge stop)
        if (stop) en_sync <= 1'b0;
        else      en_sync <= en_capture;

    // start-up count and shutdown
    // Until busy is set the count runs without en_sync, which is low for the first two edges,
    // so clock_ok rises on the twelfth edge after core_en and on the ninth after a restart.
    // HOLD keeps the count stopped until an edge sees en_sync high, also when en came back in
    // time to keep the core running. count_lf waits with it, so a range change during an
    // en-low pulse still reloads the count when the pulse has passed.
    assign holding     = !en_sync && (busy || count == HOLD);
    assign range_moved = moved != count_lf;

    always_ff @(posedge clk_raw or posedge stop)
        if (stop) begin
            count    <= 5'd0;
            count_ok <= 1'b0;
            busy     <= 1'b0;
            count_lf <= 1'b0;
        end else if (holding) begin
            count    <= HOLD;
            count_ok <= 1'b0;
            // count_ok and en_sync can resolve differently when en falls close to an edge, so
            // busy waits for count_ok to be low.
            busy     <= count_ok;
        end else begin
            if (range_moved)
                count <= core_lf ? INTO_SLOW : INTO_FAST;
            else if (count == HOLD)
                count <= RESTART;
            else if (count != READY)
                count <= count + 5'd1;
            // Sampling en_capture drops clock_ok an edge before en_sync, and keeps it low while
            // an en-low pulse is still in the synchroniser. The comparison with lf drops it at
            // the edge that first sees a range change.
            count_ok <= count == READY && !range_moved && en_capture && lf == core_lf;
            busy     <= busy || en_sync;
            count_lf <= moved;
        end

    // A change seen at a falling edge drops clock_ok in that low phase, until the count has
    // been reloaded for the new range.
    assign clock_ok = count_ok && fall_lf == fall_lf_before;

    // output gate
    always_latch
        if (stop)
            gate = 1'b0;
        else if (!clk_raw)
            gate = clock_ok;

    assign clk_out = clk_raw && gate;

endmodule
