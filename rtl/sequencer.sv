// Self-test sequencer for the Orgion channel, in the 1.2 V domain.
// A START pulse fires INJECTIONS test pulses, each preceded by a PEAK_RESET pulse and a settling
// wait and followed by a gap while the injector returns. Rising edges of the asynchronous HIT are
// counted after a two-flop synchroniser, and at the end DONE rises with PASS set when the count
// equals INJECTIONS. Outside a self-test the microcontroller's PEAK_RESET and INJECT pass through.

module sequencer #(
    parameter int INJECTIONS = 4,
    parameter int RESET_CYCLES = 10,
    parameter int SETTLE_CYCLES = 10,
    parameter int INJECT_CYCLES = 40,
    parameter int GAP_CYCLES = 160
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic peak_reset_in,
    input  logic inject_in,
    input  logic hit,
    output logic peak_reset,
    output logic inject,
    output logic done,
    output logic pass
);

    localparam int LONGEST = (RESET_CYCLES > SETTLE_CYCLES ? RESET_CYCLES : SETTLE_CYCLES) >
                             (INJECT_CYCLES > GAP_CYCLES ? INJECT_CYCLES : GAP_CYCLES) ?
                             (RESET_CYCLES > SETTLE_CYCLES ? RESET_CYCLES : SETTLE_CYCLES) :
                             (INJECT_CYCLES > GAP_CYCLES ? INJECT_CYCLES : GAP_CYCLES);
    localparam int TIMER_WIDTH = $clog2(LONGEST + 1);
    localparam int COUNT_WIDTH = $clog2(INJECTIONS + 2);
    localparam logic [COUNT_WIDTH-1:0] COUNT_MAX = '1;

    typedef enum logic [2:0] {
        IDLE,
        RESET,
        SETTLE,
        INJECT,
        GAP
    } state_t;

    state_t state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [COUNT_WIDTH-1:0] fired;
    logic [COUNT_WIDTH-1:0] hits;
    logic start_last;
    logic hit_meta, hit_sync, hit_last;
    logic busy;
    logic test_reset, test_inject;

    assign busy = (state != IDLE);

    // HIT synchroniser and edge detect
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hit_meta <= 1'b0;
            hit_sync <= 1'b0;
            hit_last <= 1'b0;
            start_last <= 1'b0;
        end else begin
            hit_meta <= hit;
            hit_sync <= hit_meta;
            hit_last <= hit_sync;
            start_last <= start;
        end
    end

    // Phase sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            fired <= '0;
            done <= 1'b0;
            pass <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start && !start_last) begin
                        state <= RESET;
                        timer <= TIMER_WIDTH'(RESET_CYCLES - 1);
                        fired <= '0;
                        done <= 1'b0;
                        pass <= 1'b0;
                    end
                end
                RESET: begin
                    if (timer == 0) begin
                        state <= SETTLE;
                        timer <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end
                SETTLE: begin
                    if (timer == 0) begin
                        state <= INJECT;
                        timer <= TIMER_WIDTH'(INJECT_CYCLES - 1);
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end
                INJECT: begin
                    if (timer == 0) begin
                        state <= GAP;
                        timer <= TIMER_WIDTH'(GAP_CYCLES - 1);
                        fired <= fired + 1'b1;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end
                GAP: begin
                    if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else if (fired == COUNT_WIDTH'(INJECTIONS)) begin
                        state <= IDLE;
                        done <= 1'b1;
                        pass <= (hits == COUNT_WIDTH'(INJECTIONS));
                    end else begin
                        state <= RESET;
                        timer <= TIMER_WIDTH'(RESET_CYCLES - 1);
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    // Hit count, saturating so that extra hits still fail
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hits <= '0;
        end else if (state == IDLE && start && !start_last) begin
            hits <= '0;
        end else if (busy && hit_sync && !hit_last && hits != COUNT_MAX) begin
            hits <= hits + 1'b1;
        end
    end

    // Channel controls, passed through from the microcontroller when idle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_reset <= 1'b0;
            test_inject <= 1'b0;
        end else begin
            test_reset <= (state == RESET);
            test_inject <= (state == INJECT);
        end
    end

    assign peak_reset = busy ? test_reset : peak_reset_in;
    assign inject = busy ? test_inject : inject_in;

endmodule
