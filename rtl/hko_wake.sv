`timescale 1ns/1ps

module hko_wake (
    input  logic rst_n,
    input  logic en,
    input  logic clk_raw,
    output logic core_en,
    output logic clk_out,
    output logic clock_ok
);

    logic       busy;
    logic       en_capture;
    logic       en_sync;
    logic [4:0] count;
    logic       gate;
    logic       stop;
    logic       en_clear;

    // A start from core_en counts three edges more than a restart after an en-low pulse,
    // because the reference is still settling over the first three clk_raw periods.
    localparam logic [4:0] READY   = 5'd11;
    localparam logic [4:0] RESTART = READY - 5'd7;
    localparam logic [4:0] HOLD    = 5'd31;

    // core enable and reset
    // busy reaches its own reset through core_en. The loop is stable because that reset only
    // drives busy low, and timing analysis needs the reset-to-output arc of busy disabled.
    assign core_en  = rst_n && (en || busy);
    assign stop     = !rst_n || !core_en;
    assign en_clear = stop || !en;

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
    always_ff @(posedge clk_raw or posedge stop)
        if (stop) begin
            count    <= 5'd0;
            clock_ok <= 1'b0;
            busy     <= 1'b0;
        end else if (!en_sync && (busy || count == HOLD)) begin
            // HOLD keeps the count stopped until an edge sees en_sync high, also when en came
            // back in time to keep the core running.
            count    <= HOLD;
            clock_ok <= 1'b0;
            // clock_ok and en_sync can resolve differently when en falls close to an edge, so
            // busy waits for clock_ok to be low.
            busy     <= clock_ok;
        end else begin
            if (count == HOLD)
                count <= RESTART;
            else if (count != READY)
                count <= count + 5'd1;
            // Sampling en_capture drops clock_ok an edge before en_sync, and keeps it low while
            // an en-low pulse is still in the synchroniser.
            clock_ok <= count == READY && en_capture;
            busy     <= busy || en_sync;
        end

    // output gate
    always_latch
        if (stop)
            gate = 1'b0;
        else if (!clk_raw)
            gate = clock_ok;

    assign clk_out = clk_raw && gate;

endmodule
