// Macro EN-to-PG response, behavioural
`timescale 1ns / 1ps

module ldo_macro_model (
    input  logic en,
    input  logic sink_en,
    output logic pg = 1'b0
);

    real delay_ns = 2000.0;
    bit  pg_high = 1'b0;
    bit  pg_never = 1'b0;
    real glitch_after_ns = -1.0;
    real glitch_width_ns = 30.0;

    logic pg_core = 1'b0;

    // Drive pg from a process, not an assign, so that time 0 brings no edge on it, as in
    // the d_cosim run of the whole circuit.
    always @(pg_high, pg_core) pg = pg_high | pg_core;

    // raise pg a set delay after en
    always @(posedge en) begin : rise
        if (!pg_never) begin
            #(delay_ns) pg_core = 1'b1;
        end
    end

    // dip pg once after the sink turns on
    always @(posedge sink_en) begin : dip
        if (glitch_after_ns >= 0.0) begin
            #(glitch_after_ns) pg_core = 1'b0;
            #(glitch_width_ns) pg_core = en;
        end
    end

    // drop pg with en
    always @(negedge en) begin
        disable rise;
        disable dip;
        pg_core = 1'b0;
    end

endmodule
