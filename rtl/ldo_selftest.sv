// ldo_selftest: enable-to-power-good sequencer
`timescale 1ns / 1ps

module ldo_selftest #(
    parameter int LIMIT = ldo_selftest_limits::LIMIT,
    parameter int WINDOW = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       pg,
    output logic       en,
    output logic       sink_en,
    output logic       done,
    output logic       pass,
    output logic       pg_drop,
    output logic [7:0] count
);

    typedef enum logic [2:0] {
        IDLE,
        WAIT_PG,
        SINK,
        CLOSE,
        FINISH
    } state_t;

    localparam int SYNC_CYCLES = 2;

    state_t     state;
    logic       pg_meta, pg_sync;
    logic [7:0] cycles;
    logic [5:0] window;
    logic       timeout;
    logic       armed;
    logic       drop_hold;
    logic       drop_event;
    logic       drop_meta, drop_sync;

    // synchronise pg
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pg_meta <= 1'b0;
            pg_sync <= 1'b0;
        end else begin
            pg_meta <= pg;
            pg_sync <= pg_meta;
        end
    end

    // catch any fall of pg while the window is armed, however short
    // Only drop_hold, which falls in reset, clears the capture. A clear on disarm would lose
    // a fall in the last two cycles of the window before it passes the synchroniser, and a
    // clear straight from rst_n misses a reset that is low from time 0 with no edge.
    always_ff @(negedge pg or negedge drop_hold) begin
        if (!drop_hold) drop_event <= 1'b0;
        else if (armed) drop_event <= 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            drop_meta <= 1'b0;
            drop_sync <= 1'b0;
        end else begin
            drop_meta <= drop_event;
            drop_sync <= drop_meta;
        end
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            en      <= 1'b0;
            sink_en <= 1'b0;
            armed   <= 1'b0;
            drop_hold <= 1'b0;
            done    <= 1'b0;
            pass    <= 1'b0;
            pg_drop <= 1'b0;
            timeout <= 1'b0;
            cycles  <= '0;
            window  <= '0;
            count   <= '0;
        end else begin
            case (state)
                IDLE: begin
                    if (start && !pg_sync) begin
                        state  <= WAIT_PG;
                        en     <= 1'b1;
                        cycles <= '0;
                    end
                end

                WAIT_PG: begin
                    if (pg_sync) begin
                        state   <= SINK;
                        sink_en <= 1'b1;
                        armed   <= 1'b1;
                        drop_hold <= 1'b1;
                        window  <= '0;
                        count   <= (cycles > SYNC_CYCLES) ? cycles - SYNC_CYCLES : '0;
                    end else if (cycles == 8'hff) begin
                        state   <= FINISH;
                        timeout <= 1'b1;
                        count   <= 8'hff;
                        done    <= 1'b1;
                    end else begin
                        cycles <= cycles + 1'b1;
                    end
                end

                SINK: begin
                    if (drop_sync || !pg_sync) pg_drop <= 1'b1;
                    window <= window + 1'b1;
                    if (window == WINDOW - 1) begin
                        state   <= CLOSE;
                        sink_en <= 1'b0;
                        armed   <= 1'b0;
                        window  <= '0;
                    end
                end

                // wait for a late capture to pass the synchroniser
                CLOSE: begin
                    if (drop_sync) pg_drop <= 1'b1;
                    window <= window + 1'b1;
                    if (window == SYNC_CYCLES - 1) begin
                        state <= FINISH;
                        done  <= 1'b1;
                        pass  <= !pg_drop && !drop_sync && !timeout && (count <= LIMIT);
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
