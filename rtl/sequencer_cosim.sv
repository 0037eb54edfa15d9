// Sequencer with one input and one output vector, for ngspice's d_cosim through Icarus
`timescale 1ns / 1ns

module sequencer_cosim #(
    parameter int INJECTIONS = 4,
    parameter int RESET_CYCLES = 10,
    parameter int SETTLE_CYCLES = 10,
    parameter int INJECT_CYCLES = 40,
    parameter int GAP_CYCLES = 160
) (
    input  wire [5:0] inputs,
    output wire [7:0] outputs
);

    // d_cosim hands over the most significant bit first, so the deck lists the
    // nodes in the order of these concatenations.
    wire clk, rst_n, start, peak_reset_in, inject_in, hit;
    wire peak_reset, inject, done, pass;
    wire [3:0] hit_count;

    assign {clk, rst_n, start, peak_reset_in, inject_in, hit} = inputs;
    assign outputs = {peak_reset, inject, done, pass, hit_count};

    sequencer #(
        .INJECTIONS(INJECTIONS),
        .RESET_CYCLES(RESET_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .INJECT_CYCLES(INJECT_CYCLES),
        .GAP_CYCLES(GAP_CYCLES)
    ) core (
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

    // Internal hit count, observed for the bench only
    assign hit_count = 4'(core.hits);

endmodule
