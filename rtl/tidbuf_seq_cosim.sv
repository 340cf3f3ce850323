// Sequencer for d_cosim

`timescale 1ns / 1ps

// Keep one input and one output vector, because Verilator's vlnggen reorders separate ports
module tidbuf_seq_cosim (
    input  wire [3:0] inputs,
    output wire [2:0] outputs
);

    wire clk, rst_n, test, decision;
    wire strobe, pass, done;

    // The first node in the d_cosim lists lands on the most significant bit
    assign {clk, rst_n, test, decision} = inputs;
    assign outputs = {strobe, pass, done};

    tidbuf_seq sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .test     (test),
        .decision (decision),
        .strobe   (strobe),
        .pass     (pass),
        .done     (done)
    );

endmodule
