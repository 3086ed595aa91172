`timescale 1ns/1ps

module tb_hko_wake;

    localparam real PERIOD   = 1000.0;
    localparam real HALF     = PERIOD / 2.0;
    localparam real SHORTEST = 0.4 * PERIOD;
    localparam real SETTLE   = 20000.0;

    logic rst_n;
    logic en;
    logic clk_raw;
    wire  core_en;
    wire  clk_out;
    wire  clock_ok;

    integer  passed = 0;
    integer  failed = 0;
    integer  unknown = 0;
    bit      watching = 0;

    real     start_delay = 297.7;
    integer  starts = 0;
    integer  edges_since_core = 0;
    integer  edges_since_en = 0;
    integer  edges_since_sync = 0;
    realtime last_edge = -1.0;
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

    hko_wake dut (
        .rst_n    (rst_n),
        .en       (en),
        .clk_raw  (clk_raw),
        .core_en  (core_en),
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

    // oscillator model
    // The start-up delays are not on the grid of the en stimulus, so no en edge lands on a
    // clk_raw edge and the zero-delay races between them stay out of the results.
    always begin : oscillator
        clk_raw = 1'b0;
        wait (core_en === 1'b1);
        starts++;
        case (starts % 4)
            0: start_delay = 251.3;
            1: start_delay = 297.7;
            2: start_delay = 333.1;
            3: start_delay = 389.9;
        endcase
        #(start_delay);
        forever begin
            clk_raw = 1'b1;
            #(HALF);
            clk_raw = 1'b0;
            #(HALF);
        end
    end

    always @(negedge core_en) disable oscillator;

    // edge bookkeeping
    always @(posedge clk_raw) begin
        edges_since_core++;
        edges_since_en++;
        edges_since_sync = (dut.en_sync === 1'b1) ? edges_since_sync + 1 : 0;
        last_edge = $realtime;
    end

    always @(posedge en) begin
        edges_since_en = 0;
        en_rise_at = $realtime;
    end

    always @(posedge core_en) begin
        edges_since_core = 0;
        core_rise_at = $realtime;
    end

    always @(clock_ok or clk_raw)
        if (clk_raw === 1'b0)
            ok_before = clock_ok;

    // unknown outputs
    always @(core_en or clk_out or clock_ok)
        if (watching && (^{core_en, clk_out, clock_ok}) === 1'bx) begin
            unknown++;
            $display("UNKNOWN at %0.3f ns: core_en %b clk_out %b clock_ok %b",
                     $realtime, core_en, clk_out, clock_ok);
        end

    // clock_ok timing
    always @(posedge clock_ok) if (watching) begin
        ok_rise_edges = edges_since_en;
        check($realtime == last_edge, "clock_ok rose away from a clk_raw edge");
        check(edges_since_core >= 9 && edges_since_en >= 9,
              $sformatf("clock_ok rose after %0d edges from core_en and %0d from en",
                        edges_since_core, edges_since_en));
        if (core_rise_at >= en_rise_at)
            check(edges_since_core == 12,
                  $sformatf("clock_ok rose on edge %0d after core_en", edges_since_core));
        else begin
            check(edges_since_en <= 11,
                  $sformatf("clock_ok rose on edge %0d after en returned", edges_since_en));
            check(edges_since_sync == 9,
                  $sformatf("clock_ok rose on edge %0d after en_sync returned", edges_since_sync));
        end
    end

    always @(negedge clock_ok) if (watching) begin
        ok_falls++;
        check($realtime == last_edge || core_en === 1'b0,
              "clock_ok fell away from a clk_raw edge while the core ran");
    end

    // clean stop
    always @(negedge core_en) if (watching) begin
        core_falls++;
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
            check($realtime - out_fall_at >= SHORTEST,
                  $sformatf("clk_out low for only %0.3f ns", $realtime - out_fall_at));
    end

    always @(negedge clk_out) if (watching) begin
        out_fall_at = $realtime;
        check($realtime - out_rise_at >= SHORTEST,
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
        #(5 * PERIOD);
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

    initial begin
        #(40_000_000.0);
        $fatal(1, "bench timed out");
    end

    initial begin
        // flops and latch powered up at 1
        rst_n = 1'b1;
        en    = 1'b1;
        force dut.busy       = 1'b1;
        force dut.en_capture = 1'b1;
        force dut.en_sync    = 1'b1;
        force dut.count      = 5'h1f;
        force dut.clock_ok   = 1'b1;
        force dut.gate       = 1'b1;
        #1;
        release dut.busy;
        release dut.en_capture;
        release dut.en_sync;
        release dut.count;
        release dut.clock_ok;
        release dut.gate;
        watching = 1;
        #49;
        check(dut.busy === 1'b1 && dut.count === 5'h1f && dut.gate === 1'b1,
              "power-up state not deposited");

        // power-on reset
        rst_n = 1'b0;
        #1;
        check(core_en === 1'b0, "core_en high during rst_n low");
        check(dut.busy === 1'b0 && dut.en_capture === 1'b0 && dut.en_sync === 1'b0
              && dut.count === 5'd0 && dut.clock_ok === 1'b0 && dut.gate === 1'b0,
              "rst_n low left a flop or the latch set");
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
        check(core_en === 1'b0 && clk_out === 1'b0 && clock_ok === 1'b0,
              "outputs not low after rst_n released with en low");
        check((^{core_en, clk_out, clock_ok}) !== 1'bx, "outputs unknown after rst_n released");
        #(5 * PERIOD);
        check(core_en === 1'b0 && clk_raw === 1'b0 && last_edge < 0.0,
              "core started with en low");

        // start and power-down
        for (int i = 0; i < 4; i++) begin
            en = 1'b1;
            #0.001;
            check(core_en === 1'b1, "core_en did not follow en");
            wait_for_clock_ok("after a start");
            #(6 * PERIOD);
            power_down;
        end

        // en high through power-on reset
        rst_n = 1'b0;
        #500;
        en = 1'b1;
        #2000;
        check(core_en === 1'b0, "core_en high during rst_n low");
        rst_n = 1'b1;
        wait_for_clock_ok("after rst_n released with en high");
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
        // en falls just before an edge and clock_ok is set again after that edge, as if it had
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
        force dut.clock_ok = 1'b1;
        #0.001;
        release dut.clock_ok;
        watching = 1;
        check(dut.en_sync === 1'b0 && clock_ok === 1'b1, "split resolution not set up");
        #(5 * PERIOD);
        check(core_en === 1'b0 && clock_ok === 1'b0, "core still running after the split resolution");
        en = 1'b1;
        wait_for_clock_ok("after the split resolution");
        power_down;

        $display("restarts = %0d", restarts);
        $display("stops = %0d", stops);
        $display("failures = %0d", failed);
        $display("unknown = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0 || unknown != 0)
            $fatal(1, "hko_wake bench failed");
        $finish;
    end

endmodule
