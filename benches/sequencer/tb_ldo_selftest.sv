// Sequencer self-checking testbench
`timescale 1ns / 1ps

module tb_ldo_selftest;

    localparam real PERIOD_NS = 100.0;
    localparam int LIMIT = ldo_selftest_limits::LIMIT;
    localparam int WINDOW = 32;
    localparam int DONE_CYCLES = 400;
    localparam real LONGEST_CYCLES = 250.0;

    localparam int NOMINAL_CHECKS = 8;
    localparam int PG_HIGH_CHECKS = 4;
    localparam int BUSY_CHECKS = 4;
    localparam int RESET_CHECKS = 8;
    localparam int NEVER_CHECKS = 4;
    localparam int GLITCH_CHECKS = WINDOW + 7;

    // Hold reset low from time 0 with no edge on it, as the d_cosim run of the whole
    // circuit does, so that the first sequence starts from a reset taken on clock edges.
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       pg;
    logic       en, sink_en, done, pass, pg_drop;
    logic [7:0] count;

    int  checks = 0;
    int  failed = 0;
    int  sink_cycles = 0;
    bit  pg_seen = 1'b0;
    real t_en = 0.0;
    real t_pg = 0.0;
    real delays[$];

    always #(PERIOD_NS / 2) clk = ~clk;

    ldo_selftest dut (
        .clk, .rst_n, .start, .pg, .en, .sink_en, .done, .pass, .pg_drop, .count
    );

    ldo_macro_model macro (.en, .sink_en, .pg);

    // time EN to the first PG rise
    always @(posedge en) begin
        t_en = $realtime;
        pg_seen = 1'b0;
    end

    always @(posedge pg) begin
        if (en === 1'b1 && !pg_seen) begin
            t_pg = $realtime;
            pg_seen = 1'b1;
        end
    end

    // count the clock edges that see the sink on
    always @(posedge clk) begin
        if (sink_en === 1'b1) sink_cycles++;
    end

    function automatic real en_to_pg_cycles();
        return (t_pg - t_en) / PERIOD_NS;
    endfunction

    function automatic bit within_one(input real cycles);
        real error;
        error = count - cycles;
        return pg_seen && (error <= 1.0) && (error >= -1.0);
    endfunction

    function automatic bit outputs_at_reset();
        return en === 1'b0 && sink_en === 1'b0 && done === 1'b0 && pass === 1'b0
               && pg_drop === 1'b0 && count === 8'd0;
    endfunction

    function automatic string outputs();
        return $sformatf("en=%b sink_en=%b done=%b pass=%b pg_drop=%b count=%0d",
                         en, sink_en, done, pass, pg_drop, count);
    endfunction

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) failed++;
        $display("check %s %s %s", name, ok ? "PASS" : "FAIL", detail);
    endtask

    // reset the sequencer and the macro's knobs
    task automatic restart(input real delay_cycles);
        start = 1'b0;
        rst_n = 1'b0;
        macro.delay_ns = delay_cycles * PERIOD_NS;
        macro.pg_high = 1'b0;
        macro.pg_never = 1'b0;
        macro.glitch_after_ns = -1.0;
        macro.glitch_width_ns = 30.0;
        repeat (3) @(posedge clk);
        #20 rst_n = 1'b1;
        sink_cycles = 0;
        repeat (3) @(posedge clk);
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    // wait for done, or for sink_en when sink is set
    task automatic wait_output(input bit sink, output bit seen);
        seen = 1'b0;
        repeat (DONE_CYCLES) begin
            @(negedge clk);
            if ((sink ? sink_en : done) === 1'b1) begin
                seen = 1'b1;
                break;
            end
        end
    endtask

    task automatic wait_done(output bit seen);
        wait_output(1'b0, seen);
    endtask

    task automatic wait_sink(output bit seen);
        wait_output(1'b1, seen);
    endtask

    // assert reset between clock edges and release it again
    task automatic reset_between_edges(input string name);
        @(negedge clk);
        #13 rst_n = 1'b0;
        #2 check({name, "_outputs"}, outputs_at_reset(), outputs());
        repeat (2) @(posedge clk);
        #20 rst_n = 1'b1;
        sink_cycles = 0;
    endtask

    // nominal sequence
    task automatic nominal_case();
        bit seen;
        logic [7:0] held_count;

        restart(23.45);
        pulse_start();
        check("nominal_en", en === 1'b1 && sink_en === 1'b0 && done === 1'b0, outputs());
        wait_done(seen);
        check("nominal_done", seen, outputs());
        check("nominal_count", within_one(en_to_pg_cycles()),
              $sformatf("count=%0d en_to_pg=%.3f", count, en_to_pg_cycles()));
        check("nominal_pass", pass === 1'b1, outputs());
        check("nominal_no_drop", pg_drop === 1'b0, outputs());
        check("nominal_window", sink_cycles == WINDOW,
              $sformatf("sink_cycles=%0d window=%0d", sink_cycles, WINDOW));
        check("nominal_sink_off", sink_en === 1'b0 && en === 1'b1, outputs());
        held_count = count;
        wait_cycles(50);
        check("nominal_hold", done === 1'b1 && pass === 1'b1 && count === held_count
              && sink_en === 1'b0, outputs());
    endtask

    // PG already high when start comes
    task automatic pg_high_case();
        bit seen;

        restart(20.0);
        macro.pg_high = 1'b1;
        wait_cycles(4);
        pulse_start();
        wait_cycles(20);
        check("pg_high_en", en === 1'b0, outputs());
        check("pg_high_done", done === 1'b0 && pass === 1'b0, outputs());
        check("pg_high_idle", sink_en === 1'b0 && count === 8'd0 && pg_drop === 1'b0, outputs());
        macro.pg_high = 1'b0;
        wait_cycles(4);
        pulse_start();
        wait_done(seen);
        check("pg_high_later_start", seen && pass === 1'b1 && within_one(en_to_pg_cycles()),
              $sformatf("%s en_to_pg=%.3f", outputs(), en_to_pg_cycles()));
    endtask

    // start again while a sequence runs and after it ends
    task automatic busy_case();
        bit seen;
        logic [7:0] held_count;
        logic held_pass;

        restart(30.5);
        pulse_start();
        wait_cycles(10);
        pulse_start();
        wait_sink(seen);
        wait_cycles(5);
        pulse_start();
        wait_done(seen);
        check("busy_count", seen && within_one(en_to_pg_cycles()),
              $sformatf("count=%0d en_to_pg=%.3f", count, en_to_pg_cycles()));
        check("busy_pass", pass === 1'b1 && pg_drop === 1'b0, outputs());
        check("busy_window", sink_cycles == WINDOW,
              $sformatf("sink_cycles=%0d window=%0d", sink_cycles, WINDOW));
        held_count = count;
        held_pass = pass;
        pulse_start();
        wait_cycles(40);
        check("busy_after_done", done === 1'b1 && pass === held_pass && count === held_count
              && en === 1'b1 && sink_en === 1'b0 && sink_cycles == WINDOW, outputs());
    endtask

    // reset in the middle of a sequence, then a fresh sequence
    task automatic reset_case();
        bit seen;

        restart(50.0);
        pulse_start();
        wait_cycles(20);
        reset_between_edges("reset_waiting");
        macro.delay_ns = 12.34 * PERIOD_NS;
        wait_cycles(3);
        check("reset_waiting_idle", outputs_at_reset(), outputs());
        pulse_start();
        wait_done(seen);
        check("reset_waiting_count", seen && within_one(en_to_pg_cycles()),
              $sformatf("count=%0d en_to_pg=%.3f", count, en_to_pg_cycles()));
        check("reset_waiting_pass", pass === 1'b1 && pg_drop === 1'b0, outputs());

        // The glitch is caught before the reset, so a stale capture would fail the rerun.
        restart(15.0);
        macro.glitch_after_ns = 150.0;
        pulse_start();
        wait_sink(seen);
        wait_cycles(6);
        reset_between_edges("reset_sinking");
        macro.glitch_after_ns = -1.0;
        macro.delay_ns = 43.21 * PERIOD_NS;
        wait_cycles(3);
        check("reset_sinking_idle", outputs_at_reset(), outputs());
        pulse_start();
        wait_done(seen);
        check("reset_sinking_count", seen && within_one(en_to_pg_cycles()),
              $sformatf("count=%0d en_to_pg=%.3f", count, en_to_pg_cycles()));
        check("reset_sinking_pass", pass === 1'b1 && pg_drop === 1'b0
              && sink_cycles == WINDOW, outputs());
    endtask

    // PG never comes
    task automatic never_case();
        bit seen;

        restart(10.0);
        macro.pg_never = 1'b1;
        pulse_start();
        wait_done(seen);
        check("never_done", seen, outputs());
        check("never_count", count === 8'd255, outputs());
        check("never_pass", pass === 1'b0, outputs());
        check("never_sink", sink_cycles == 0 && sink_en === 1'b0,
              $sformatf("sink_cycles=%0d", sink_cycles));
    endtask

    // one PG dip after the sink turns on
    task automatic glitch_run(input string name, input real after_ns, input real width_ns,
                              input bit expect_drop);
        bit seen;

        restart(15.5);
        macro.glitch_after_ns = after_ns;
        macro.glitch_width_ns = width_ns;
        pulse_start();
        wait_done(seen);
        if (expect_drop)
            check(name, seen && pg_drop === 1'b1 && pass === 1'b0,
                  $sformatf("after_ns=%.1f width_ns=%.1f %s", after_ns, width_ns, outputs()));
        else
            check(name, seen && pg_drop === 1'b0 && pass === 1'b1,
                  $sformatf("after_ns=%.1f width_ns=%.1f %s", after_ns, width_ns, outputs()));
    endtask

    task automatic glitch_case();
        for (int cycle = 0; cycle < WINDOW; cycle++)
            glitch_run($sformatf("glitch_cycle_%0d", cycle), cycle * PERIOD_NS + 37.0, 30.0, 1'b1);
        glitch_run("glitch_width_1ns", 16.0 * PERIOD_NS + 37.0, 1.0, 1'b1);
        glitch_run("glitch_width_5ns", 16.0 * PERIOD_NS + 91.0, 5.0, 1'b1);
        glitch_run("glitch_width_99ns", 16.0 * PERIOD_NS + 0.5, 99.0, 1'b1);
        glitch_run("glitch_long", 8.0 * PERIOD_NS + 60.0, 450.0, 1'b1);
        glitch_run("glitch_window_end", WINDOW * PERIOD_NS - 5.0, 3.0, 1'b1);
        glitch_run("glitch_after_window", WINDOW * PERIOD_NS + 50.0, 30.0, 1'b0);
        glitch_run("glitch_late", (WINDOW + 2) * PERIOD_NS + 40.0, 30.0, 1'b0);
    endtask

    // count and verdict over a range of delays
    task automatic delay_case();
        bit seen;
        string name;

        foreach (delays[index]) begin
            restart(delays[index]);
            pulse_start();
            wait_done(seen);
            name = $sformatf("delay_%.2f", delays[index]);
            check({name, "_count"}, seen && within_one(en_to_pg_cycles()),
                  $sformatf("count=%0d en_to_pg=%.3f", count, en_to_pg_cycles()));
            check({name, "_pass"}, seen && pass === (count <= LIMIT) && pg_drop === 1'b0,
                  $sformatf("count=%0d limit=%0d pass=%b pg_drop=%b", count, LIMIT, pass, pg_drop));
        end
    endtask

    // give up if a wait never ends
    initial begin
        #(PERIOD_NS * 200000);
        $display("abort watchdog at %.0f ns", $realtime);
        $finish(0);
    end

    initial begin
        static real fixed[] = '{0.4, 1.0, 1.6, 2.5, 3.3, 5.75, 10.0, 17.2, 33.9, 50.5, 64.01,
                         120.3, 180.66, 222.2, 249.5};
        static real around[] = '{-3.5, -2.0, -1.25, -1.0, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5,
                          0.75, 1.0, 1.25, 1.5, 2.0, 3.5};

        // Keep only delays that end before the time-out, since LIMIT is generated elsewhere.
        foreach (fixed[index]) delays.push_back(fixed[index]);
        foreach (around[index])
            if (LIMIT + around[index] > 0.0 && LIMIT + around[index] <= LONGEST_CYCLES)
                delays.push_back(LIMIT + around[index]);

        $display("plan %0d", NOMINAL_CHECKS + PG_HIGH_CHECKS + BUSY_CHECKS + RESET_CHECKS
                 + NEVER_CHECKS + GLITCH_CHECKS + 2 * delays.size());

        nominal_case();
        pg_high_case();
        busy_case();
        reset_case();
        never_case();
        glitch_case();
        delay_case();

        $display("end checks %0d failed %0d", checks, failed);
        $finish(0);
    end

endmodule
