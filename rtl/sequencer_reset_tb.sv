// Sequencer reset test: inputs are X or random while RST_N is low, and no output may be unknown after release.
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int TRIALS = 16;
    localparam int RESET_CYCLES_LOW = 5;
    localparam int CHECK_CYCLES = 200;
    localparam int ACTIVE_CYCLES_MAX = 1200;
    localparam real PERIOD = 100.0;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic start = 1'bx;
    logic peak_reset_in = 1'bx;
    logic inject_in = 1'bx;
    logic hit = 1'bx;
    logic peak_reset, inject, done, pass;

    logic clock_running = 1'b0;
    int seed = 7;
    int unknowns = 0;

    sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .peak_reset_in(peak_reset_in),
        .inject_in(inject_in),
        .hit(hit),
        .peak_reset(peak_reset),
        .inject(inject),
        .done(done),
        .pass(pass)
    );

    always begin
        wait (clock_running);
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
    end

    function automatic logic any_bit();
        case ($unsigned($random(seed)) % 3)
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    function automatic logic known_bit();
        return $unsigned($random(seed)) % 2;
    endfunction

    function automatic int below(int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    function automatic logic [3:0] sample();
        return {$isunknown(peak_reset), $isunknown(inject), $isunknown(done), $isunknown(pass)};
    endfunction

    task automatic scramble_inputs();
        start = any_bit();
        peak_reset_in = any_bit();
        inject_in = any_bit();
        hit = any_bit();
    endtask

    // START rarely, HIT often enough that a self-test sees some hits
    task automatic drive_inputs();
        start = (below(50) == 0);
        peak_reset_in = known_bit();
        inject_in = known_bit();
        hit = (below(8) == 0);
    endtask

    task automatic hold_reset();
        rst_n = 1'b0;
        for (int step = 0; step < 2 * RESET_CYCLES_LOW; step++) begin
            scramble_inputs();
            #(PERIOD / 2);
        end
        drive_inputs();
        #(PERIOD / 4);
        rst_n = 1'b1;
    endtask

    // Both levels on the pass-through inputs, so that an unknown select shows at the outputs
    task automatic probe(inout logic [3:0] seen);
        peak_reset_in = 1'b1;
        inject_in = 1'b1;
        #1;
        seen |= sample();
        peak_reset_in = 1'b0;
        inject_in = 1'b0;
        #1;
        seen |= sample();
        drive_inputs();
    endtask

    // Count each output once per trial, however often it is seen unknown
    task automatic check_outputs(int trial);
        logic [3:0] seen = '0;
        probe(seen);
        for (int cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
            @(posedge clk);
            #1;
            seen |= sample();
            @(negedge clk);
            probe(seen);
        end
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            if (seen[bit_index]) begin
                unknowns++;
            end
        end
        if (seen != 0) begin
            $display("trial %0d: unknown after reset (peak_reset inject done pass) %b", trial, seen);
        end
    endtask

    initial begin
        // Power-up with every input unknown, the clock included
        #(PERIOD / 3);
        hold_reset();
        clock_running = 1'b1;
        check_outputs(0);

        // Resets dropped into a running self-test at random
        for (int trial = 1; trial < TRIALS; trial++) begin
            @(negedge clk);
            start = 1'b1;
            repeat (below(ACTIVE_CYCLES_MAX) + 1) begin
                @(negedge clk);
                drive_inputs();
            end
            #(below(90) + 3);
            hold_reset();
            check_outputs(trial);
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
