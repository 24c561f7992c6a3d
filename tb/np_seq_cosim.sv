// Sequencer wrapper for ngspice d_cosim
`timescale 1ns / 1ps

// One input vector and one output vector keep the port order fixed.
// d_cosim maps the first node of a bracket list to the vector's most
// significant bit, so a deck lists [clk rst_n test_en] and
// [busy sel3 sel2 sel1 sel0].
module np_seq_cosim (
    input  wire [2:0] inputs,
    output wire [4:0] outputs
);

    np_seq sequencer (
        .clk     (inputs[2]),
        .rst_n   (inputs[1]),
        .test_en (inputs[0]),
        .sel     (outputs[3:0]),
        .busy    (outputs[4])
    );

endmodule
