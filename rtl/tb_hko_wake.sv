`timescale 1ns/1ps

module tb_hko_wake;

    localparam real FAST_PERIOD = 1000.0;
    localparam real SLOW_PERIOD = 30518.0;
    localparam real PERIOD      = FAST_PERIOD;
    localparam real SHORTEST    = 0.4 * FAST_PERIOD;
    localparam real SETTLE      = 20.0 * SLOW_PERIOD;
    localparam real LONGEST_HANDOFF = 1.5;
    localparam int  INTO_FAST_EDGES = 10;
    localparam int  INTO_SLOW_EDGES = 9;

    // measured times carry the 1 ps rounding of the time precision
    localparam real ROUNDING = 0.001;

    logic rst_n;
    logic en;
    logic lf;
    logic clk_raw;
    wire  core_en;
    wire  core_lf;
    wire  clk_out;
    wire  clock_ok;
    wire  [3:0] outputs = {core_en, core_lf, clk_out, clock_ok};

    integer  passed = 0;
    integer  failed = 0;
    integer  unknown = 0;
    bit      watching = 0;

    real     high_fraction = 0.5;
    real     start_delay = 297.7;
    integer  starts = 0;
    integer  edges_since_core = 0;
    integer  edges_since_en = 0;
    integer  edges_since_sync = 0;
    integer  edges_since_range = 0;
    realtime last_edge = -1.0;
    realtime last_fall = -1.0;
    realtime en_rise_at = 0.0;
    realtime core_rise_at = 0.0;
    integer  core_falls = 0;
    integer  ok_falls = 0;
    logic    ok_before = 1'b0;
    realtime out_rise_at = 0.0;
    realtime out_fall_at = -1.0;

    integer  restarts = 0;
    integer  stops = 0;
    integer  ok_rise_edges = 0;

    // range hand-off bookkeeping
    bit      handoff_pending = 0;
    bit      drop_pending = 0;
    bit      range_pending = 0;
    bit      overlapping = 0;
    realtime lf_change_at = 0.0;
    real     old_period = FAST_PERIOD;
    integer  edges_since_lf = 0;
    integer  handoffs = 0;
    real     longest_handoff = 0.0;
    integer  lf_cases = 0;
    integer  overlap_cases = 0;

    hko_wake dut (
        .rst_n    (rst_n),
        .en       (en),
        .lf       (lf),
        .clk_raw  (clk_raw),
        .core_en  (core_en),
        .core_lf  (core_lf),
        .clk_out  (clk_out),
        .clock_ok (clock_ok)
    );

    task automatic check(input logic ok, input string what);
        if (ok === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic real period_of(input logic range);
        return (range === 1'b1) ? SLOW_PERIOD : FAST_PERIOD;
    endfunction

    // oscillator model
    // The start-up delays are not on the grid of the en stimulus, so no en edge lands on a
    // clk_raw edge and the zero-delay races between them stay out of the results. A core_lf
    // change rescales what is left of the phase under way, as the ramp current would.
    always begin : oscillator
        real     left;
        real     period;
        realtime began;
        clk_raw = 1'b0;
        wait (core_en === 1'b1);
        starts++;
        case (starts % 4)
            0: start_delay = 251.3;
            1: start_delay = 297.7;
            2: start_delay = 333.1;
            3: start_delay = 389.9;
        endcase
        #(start_delay * period_of(core_lf) / FAST_PERIOD);
        forever begin
            clk_raw = !clk_raw;
            left = clk_raw ? high_fraction : 1.0 - high_fraction;
            while (left > 1.0e-9) begin
                period = period_of(core_lf);
                began = $realtime;
                fork : phase
                    begin
                        #(left * period);
                        disable phase;
                    end
                    begin
                        @(core_lf);
                        disable phase;
                    end
                join
                left = left - ($realtime - began) / period;
            end
        end
    end

    always @(negedge core_en) disable oscillator;

    // edge bookkeeping
    always @(posedge clk_raw) begin
        edges_since_core++;
        edges_since_en++;
        edges_since_range++;
        edges_since_lf++;
        edges_since_sync = (dut.en_sync === 1'b1) ? edges_since_sync + 1 : 0;
        last_edge = $realtime;
    end

    always @(negedge clk_raw) begin
        edges_since_lf++;
        last_fall = $realtime;
    end

    always @(posedge en) begin
        edges_since_en = 0;
        en_rise_at = $realtime;
    end

    always @(posedge core_en) begin
        edges_since_core = 0;
        core_rise_at = $realtime;
        range_pending = 0;
        if (watching)
            check(core_lf === lf, "core_lf apart from lf at a wake");
    end

    always @(clock_ok or clk_raw)
        if (clk_raw === 1'b0)
            ok_before = clock_ok;

    // unknown outputs
    always @(outputs)
        if (watching && (^outputs) === 1'bx) begin
            unknown++;
            $display("UNKNOWN at %0.3f ns: core_en %b core_lf %b clk_out %b clock_ok %b",
                     $realtime, core_en, core_lf, clk_out, clock_ok);
        end

    // range hand-off
    always @(lf) if (watching && core_en === 1'b1) begin
        handoff_pending = lf !== core_lf;
        drop_pending = clock_ok === 1'b1;
        lf_change_at = $realtime;
        old_period = period_of(core_lf);
        edges_since_lf = 0;
    end

    always @(core_lf) if (watching && core_en === 1'b1) begin
        check(clk_raw === 1'b0 && clock_ok === 1'b0 && dut.gate === 1'b0,
              "core_lf moved with the gate open");
        check(handoff_pending, "core_lf moved with lf unchanged");
        if (handoff_pending) begin
            handoffs++;
            check($realtime - lf_change_at <= LONGEST_HANDOFF * old_period,
                  $sformatf("hand-off took %0.3f periods", ($realtime - lf_change_at) / old_period));
            if (($realtime - lf_change_at) / old_period > longest_handoff)
                longest_handoff = ($realtime - lf_change_at) / old_period;
        end
        handoff_pending = 0;
        range_pending = 1;
        edges_since_range = 0;
    end

    // clock_ok timing
    always @(posedge clock_ok) if (watching) begin
        ok_rise_edges = edges_since_en;
        check($realtime == last_edge, "clock_ok rose away from a clk_raw edge");
        check(core_lf === lf, "clock_ok rose with core_lf apart from lf");
        check(edges_since_core >= 9 && edges_since_en >= 9,
              $sformatf("clock_ok rose after %0d edges from core_en and %0d from en",
                        edges_since_core, edges_since_en));
        if (range_pending) begin
            if (overlapping) begin
                check(edges_since_range >= (core_lf ? INTO_SLOW_EDGES : INTO_FAST_EDGES),
                      $sformatf("clock_ok rose on edge %0d after core_lf moved", edges_since_range));
                if (en_rise_at > core_rise_at)
                    check(edges_since_sync >= 9,
                          $sformatf("clock_ok rose on edge %0d after en_sync returned", edges_since_sync));
            end else
                check(edges_since_range == (core_lf ? INTO_SLOW_EDGES : INTO_FAST_EDGES),
                      $sformatf("clock_ok rose on edge %0d after core_lf moved", edges_since_range));
        end else if (core_rise_at >= en_rise_at)
            check(edges_since_core == 12,
                  $sformatf("clock_ok rose on edge %0d after core_en", edges_since_core));
        else begin
            check(edges_since_en <= 11,
                  $sformatf("clock_ok rose on edge %0d after en returned", edges_since_en));
            check(edges_since_sync == 9,
                  $sformatf("clock_ok rose on edge %0d after en_sync returned", edges_since_sync));
        end
        range_pending = 0;
    end

    always @(negedge clock_ok) if (watching) begin
        ok_falls++;
        check($realtime == last_edge || $realtime == last_fall || core_en === 1'b0,
              "clock_ok fell away from a clk_raw edge while the core ran");
        if (drop_pending && core_en === 1'b1)
            check(edges_since_lf == 1,
                  $sformatf("clock_ok fell %0d clk_raw edges after lf changed", edges_since_lf));
        drop_pending = 0;
    end

    // clean stop
    always @(negedge core_en) if (watching) begin
        core_falls++;
        handoff_pending = 0;
        drop_pending = 0;
        if (rst_n === 1'b1)
            check(clock_ok === 1'b0 && clk_out === 1'b0,
                  "core stopped with clock_ok or clk_out still high");
    end

    // clk_out pulse widths and gating
    always @(posedge clk_out) if (watching) begin
        out_rise_at = $realtime;
        check(clk_raw === 1'b1 && $realtime == last_edge, "clk_out rose away from a clk_raw edge");
        check(ok_before === 1'b1, "clk_out pulse after an edge with clock_ok low");
        if (out_fall_at >= 0.0)
            check($realtime - out_fall_at >= SHORTEST - ROUNDING,
                  $sformatf("clk_out low for only %0.3f ns", $realtime - out_fall_at));
    end

    always @(negedge clk_out) if (watching) begin
        out_fall_at = $realtime;
        check($realtime - out_rise_at >= 0.4 * period_of(core_lf) - ROUNDING,
              $sformatf("clk_out high for only %0.3f ns", $realtime - out_rise_at));
    end

    task wait_for_clock_ok(input string what);
        fork : waiting
            begin
                wait (clock_ok === 1'b1);
                disable waiting;
            end
            begin
                #(SETTLE);
                disable waiting;
            end
        join
        check(clock_ok === 1'b1 && core_en === 1'b1, {"clock_ok never came up ", what});
    endtask

    // until core_lf has followed lf or the core has stopped
    task wait_for_handoff;
        fork : handing
            begin
                wait (core_lf === lf || core_en === 1'b0);
                disable handing;
            end
            begin
                #(2.0 * SLOW_PERIOD);
                disable handing;
            end
        join
    endtask

    task power_down;
        integer edges;
        #(211.9);
        en = 1'b0;
        edges = 0;
        fork : stopping
            begin
                wait (core_en === 1'b0);
                disable stopping;
            end
            forever begin
                @(posedge clk_raw);
                edges++;
            end
            begin
                #(SETTLE);
                disable stopping;
            end
        join
        check(core_en === 1'b0, "core_en stayed high after en fell");
        check(edges <= 2, $sformatf("core_en fell %0d edges after en", edges));
        #(5 * period_of(core_lf));
        check(core_en === 1'b0 && clk_out === 1'b0 && clock_ok === 1'b0 && clk_raw === 1'b0,
              "outputs not all low after power-down");
    endtask

    // en-low pulse and its outcome
    // A pulse while counting restarts the count if clock_ok then waits at least nine edges
    // from the end of the pulse, since the uninterrupted count would have ended sooner.
    task pulse(input realtime width, input string what);
        integer falls_before;
        integer ok_falls_before;
        logic   ok_at_start;
        falls_before = core_falls;
        ok_falls_before = ok_falls;
        ok_at_start = clock_ok;
        en = 1'b0;
        #(width);
        en = 1'b1;
        #(4 * PERIOD);
        wait_for_clock_ok(what);
        if (core_falls != falls_before) begin
            stops++;
        end else begin
            restarts++;
            if (ok_at_start)
                check(ok_falls != ok_falls_before,
                      {"en-low pulse left clock_ok high ", what});
            else
                check(ok_rise_edges >= 9,
                      {"en-low pulse did not restart the count ", what});
        end
        #(2 * PERIOD);
    endtask

    function automatic real width_of(input int w);
        case (w)
            0: return 10.0;
            1: return 40.0;
            2: return 150.0;
            3: return 400.0;
            4: return 700.0;
            5: return 1200.0;
            6: return 2000.0;
            default: return 3000.0;
        endcase
    endfunction

    // lf change during a start or while running
    // after_edges 0 changes lf before the first clk_raw edge, 1 to 4 after that edge of the
    // start, and 5 two edges after clock_ok. The change comes at phase (step + 0.5)/64 of the
    // range the core starts in.
    task lf_change(input logic from, input int after_edges, input int step);
        integer handoffs_before;
        real    period;
        string  what;
        what = $sformatf("(lf from %0d, %0.0f%% high, edge %0d, phase %0d/64)",
                         from, 100.0 * high_fraction, after_edges, step);
        lf = from;
        #(3.7);
        en = 1'b1;
        period = period_of(from);
        if (after_edges == 0)
            #((step + 0.5) / 64.0 * 250.0 * period / FAST_PERIOD);
        else begin
            if (after_edges > 4) begin
                wait_for_clock_ok({"before the change ", what});
                repeat (2) @(posedge clk_raw);
            end else
                repeat (after_edges) @(posedge clk_raw);
            #((step + 0.5) / 64.0 * period);
        end
        handoffs_before = handoffs;
        lf = !from;
        wait_for_handoff;
        wait_for_clock_ok({"after the change ", what});
        check(handoffs == handoffs_before + 1, {"no hand-off ", what});
        check(core_lf === !from, {"core_lf did not follow lf ", what});
        lf_cases++;
        #(2 * period_of(core_lf));
        power_down;
    endtask

    // lf change around an en-low pulse
    // lf changes from one period before the pulse starts to nearly three periods after, so the
    // change meets the count before, inside and after the hold, or a stopped core.
    task lf_with_pulse(input logic from, input realtime width, input int step);
        real   period;
        string what;
        what = $sformatf("(lf from %0d, %0.0f ns en-low pulse, lf at step %0d/16)", from, width, step);
        lf = from;
        #(3.7);
        en = 1'b1;
        period = period_of(from);
        wait_for_clock_ok({"before the pulse ", what});
        overlapping = 1;
        @(posedge clk_raw);
        #(0.3 * period);
        fork
            begin
                #(period);
                en = 1'b0;
                #(width);
                en = 1'b1;
            end
            begin
                #(step * 0.25 * period);
                lf = !from;
            end
        join
        wait_for_handoff;
        #(4 * PERIOD);
        wait_for_clock_ok({"after the pulse ", what});
        check(core_lf === !from, {"core_lf did not follow lf ", what});
        overlap_cases++;
        #(2 * period_of(core_lf));
        power_down;
        overlapping = 0;
    endtask

    initial begin
        #(2.0e9);
        $fatal(1, "bench timed out");
    end

    initial begin
        // flops and latches powered up at 1
        rst_n = 1'b1;
        en    = 1'b1;
        lf    = 1'b0;
        force dut.busy           = 1'b1;
        force dut.en_capture     = 1'b1;
        force dut.en_sync        = 1'b1;
        force dut.count          = 5'h1f;
        force dut.count_ok       = 1'b1;
        force dut.gate           = 1'b1;
        force dut.start_lf       = 1'b1;
        force dut.fall_lf        = 1'b1;
        force dut.fall_lf_before = 1'b1;
        force dut.moved          = 1'b1;
        force dut.count_lf       = 1'b1;
        #1;
        release dut.busy;
        release dut.en_capture;
        release dut.en_sync;
        release dut.count;
        release dut.count_ok;
        release dut.gate;
        release dut.start_lf;
        release dut.fall_lf;
        release dut.fall_lf_before;
        release dut.moved;
        release dut.count_lf;
        watching = 1;
        #49;
        check(dut.busy === 1'b1 && dut.count === 5'h1f && dut.gate === 1'b1
              && dut.start_lf === 1'b1 && dut.moved === 1'b1 && dut.count_lf === 1'b1,
              "power-up state not deposited");

        // power-on reset
        rst_n = 1'b0;
        #1;
        check(core_en === 1'b0, "core_en high during rst_n low");
        check(dut.busy === 1'b0 && dut.en_capture === 1'b0 && dut.en_sync === 1'b0
              && dut.count === 5'd0 && dut.count_ok === 1'b0 && dut.gate === 1'b0
              && dut.fall_lf === 1'b0 && dut.fall_lf_before === 1'b0 && dut.moved === 1'b0
              && dut.count_lf === 1'b0,
              "rst_n low left a flop or a latch set");
        check(dut.start_lf === 1'b0 && core_lf === 1'b0, "core_lf apart from lf during rst_n low");
        lf = 1'b1;
        #1;
        check(core_lf === 1'b1, "core_lf did not follow lf during rst_n low");
        lf = 1'b0;
        #1;
        check(core_lf === 1'b0, "core_lf did not follow lf back during rst_n low");
        force dut.busy = 1'b1;
        #100;
        check(core_en === 1'b0, "core_en followed busy during rst_n low");
        force dut.busy = 1'b0;
        release dut.busy;
        #2000;
        check(core_en === 1'b0 && clk_raw === 1'b0, "core ran during rst_n low with en high");
        en = 1'b0;
        #100;
        rst_n = 1'b1;
        #1;
        check(core_en === 1'b0 && clk_out === 1'b0 && clock_ok === 1'b0 && core_lf === lf,
              "outputs not low after rst_n released with en low");
        check((^outputs) !== 1'bx, "outputs unknown after rst_n released");
        #(5 * PERIOD);
        check(core_en === 1'b0 && clk_raw === 1'b0 && last_edge < 0.0,
              "core started with en low");

        // start and power-down, waking in each range in turn
        for (int i = 0; i < 4; i++) begin
            lf = i % 2;
            #(3.7);
            check(core_lf === lf, "core_lf did not follow lf with the core stopped");
            en = 1'b1;
            #0.001;
            check(core_en === 1'b1, "core_en did not follow en");
            wait_for_clock_ok("after a start");
            #(6 * period_of(core_lf));
            power_down;
        end

        // en high through power-on reset, released into 32.768 kHz
        rst_n = 1'b0;
        #500;
        en = 1'b1;
        lf = 1'b1;
        #2000;
        check(core_en === 1'b0, "core_en high during rst_n low");
        check(core_lf === 1'b1, "core_lf did not follow lf during rst_n low");
        rst_n = 1'b1;
        wait_for_clock_ok("after rst_n released with en high");
        check(core_lf === 1'b1, "core_lf left 32.768 kHz after rst_n released");
        power_down;
        lf = 1'b0;
        #(3.7);
        en = 1'b1;
        wait_for_clock_ok("after a start for the en-low pulses");
        #(4 * PERIOD);

        // en-low pulses while running
        for (int w = 0; w < 8; w++)
            for (int k = 0; k < 64; k++) begin
                @(posedge clk_raw);
                #((k + 0.5) * PERIOD / 64.0);
                pulse(width_of(w), $sformatf("(running, %0.0f ns at phase %0d/64)", width_of(w), k));
            end

        // en-low pulses while counting
        for (int w = 0; w < 8; w++)
            for (int k = 0; k < 64; k++) begin
                power_down;
                en = 1'b1;
                #(100.0 + k * 171.875);
                pulse(width_of(w), $sformatf("(counting, %0.0f ns at %0.3f ns)",
                                             width_of(w), 100.0 + k * 171.875));
            end

        // clock_ok and en_sync resolving apart
        // en falls just before an edge and count_ok is set again after that edge, as if it had
        // resolved high while en_sync resolved low. The core must still stop without a runt.
        power_down;
        en = 1'b1;
        wait_for_clock_ok("before the split resolution");
        @(posedge clk_raw);
        #(PERIOD - 0.2);
        en = 1'b0;
        @(posedge clk_raw);
        #0.1;
        watching = 0;
        force dut.count_ok = 1'b1;
        #0.001;
        release dut.count_ok;
        watching = 1;
        check(dut.en_sync === 1'b0 && clock_ok === 1'b1, "split resolution not set up");
        #(5 * PERIOD);
        check(core_en === 1'b0 && clock_ok === 1'b0, "core still running after the split resolution");
        en = 1'b1;
        wait_for_clock_ok("after the split resolution");
        power_down;

        // lf changes at 40% and 60% high, during a start and while running
        for (int duty = 0; duty < 2; duty++) begin
            high_fraction = duty ? 0.6 : 0.4;
            for (int from = 0; from < 2; from++)
                for (int after = 0; after < 6; after++)
                    for (int k = 0; k < 64; k++)
                        lf_change(from, after, k);
        end

        // lf changes around en-low pulses
        high_fraction = 0.5;
        for (int from = 0; from < 2; from++)
            for (int w = 1; w < 8; w += 3)
                for (int k = 0; k < 16; k++)
                    lf_with_pulse(from, width_of(w), k);

        $display("restarts = %0d", restarts);
        $display("stops = %0d", stops);
        $display("lf cases = %0d", lf_cases);
        $display("lf cases with an en-low pulse = %0d", overlap_cases);
        $display("handoffs = %0d", handoffs);
        $display("longest hand-off = %0.4f periods", longest_handoff);
        $display("failures = %0d", failed);
        $display("unknown = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0 || unknown != 0)
            $fatal(1, "hko_wake bench failed");
        $finish;
    end

endmodule
