// Sequencer reset test
`timescale 1ns / 1ps

module tb_ldo_selftest_reset #(
    parameter bit RESET_EDGE = 1'b1
);

    localparam real PERIOD_NS = 100.0;
    localparam int LOW_EDGES = 4;
    localparam int IDLE_EDGES = 8;

    logic       clk = 1'b0;
    logic       rst_n = RESET_EDGE ? 1'bx : 1'b0;
    logic       start = 1'b0;
    logic       pg = 1'b0;
    logic       en, sink_en, done, pass, pg_drop;
    logic [7:0] count;

    int checks = 0;
    int failed = 0;
    int unknown = 0;

    // Start reset with or without an edge at time 0. With RESET_EDGE the initial block
    // brings an x-to-0 edge. Without it the initialiser has set rst_n before the flops wait,
    // as in the d_cosim run, and the outputs stay unknown until the first clock edge.
    initial rst_n = 1'b0;

    always #(PERIOD_NS / 2) clk = ~clk;

    ldo_selftest dut (
        .clk, .rst_n, .start, .pg, .en, .sink_en, .done, .pass, .pg_drop, .count
    );

    task automatic report_unknown(input string where, input string signal, input string value,
                                  input bit known);
        if (!known) begin
            unknown++;
            $display("unknown %s %s %s", where, signal, value);
        end
    endtask

    // report every unknown output and compare with the reset values
    task automatic sample(input string name);
        bit ok;

        report_unknown(name, "en", $sformatf("%b", en), !$isunknown(en));
        report_unknown(name, "sink_en", $sformatf("%b", sink_en), !$isunknown(sink_en));
        report_unknown(name, "done", $sformatf("%b", done), !$isunknown(done));
        report_unknown(name, "pass", $sformatf("%b", pass), !$isunknown(pass));
        report_unknown(name, "pg_drop", $sformatf("%b", pg_drop), !$isunknown(pg_drop));
        report_unknown(name, "count", $sformatf("%b", count), !$isunknown(count));
        ok = en === 1'b0 && sink_en === 1'b0 && done === 1'b0 && pass === 1'b0
             && pg_drop === 1'b0 && count === 8'd0;
        checks++;
        if (!ok) failed++;
        $display("check %s %s en=%b sink_en=%b done=%b pass=%b pg_drop=%b count=%b", name,
                 ok ? "PASS" : "FAIL", en, sink_en, done, pass, pg_drop, count);
    endtask

    // catch an unknown between samples
    // Look 1 ps after a change, since outputs that update on one edge do so one at a time.
    // Icarus gives $isunknown of a concatenation as 1 even when every bit is known, so the
    // test is a reduction XOR, which is x for any x or z bit.
    always @(en, sink_en, done, pass, pg_drop, count) begin
        #0.001;
        if ($realtime > 0.001 && (^{en, sink_en, done, pass, pg_drop, count}) === 1'bx)
            report_unknown($sformatf("t=%.3fns", $realtime), "outputs",
                           $sformatf("%b_%b_%b_%b_%b_%b", en, sink_en, done, pass, pg_drop, count),
                           1'b0);
    end

    initial begin
        $display("plan %0d", RESET_EDGE + 1 + LOW_EDGES + IDLE_EDGES);

        #1 if (RESET_EDGE) sample("reset_low_1ns");
        for (int edge_index = 1; edge_index <= LOW_EDGES; edge_index++) begin
            @(posedge clk);
            #10 sample($sformatf("reset_low_edge_%0d", edge_index));
        end

        @(negedge clk);
        #13 rst_n = 1'b1;
        #1 sample("reset_released");
        for (int edge_index = 1; edge_index <= IDLE_EDGES; edge_index++) begin
            @(posedge clk);
            #10 sample($sformatf("idle_edge_%0d", edge_index));
        end

        $display("end checks %0d failed %0d unknown %0d", checks, failed, unknown);
        $finish(0);
    end

endmodule
