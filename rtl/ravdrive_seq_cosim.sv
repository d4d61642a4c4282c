`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, {wake_count, en, clk} and {ready, precharge, bias_en}.
module ravdrive_seq_cosim (
    input  logic [5:0] inputs,
    output logic [2:0] outputs
);

    ravdrive_seq sequencer (
        .clk(inputs[0]),
        .en(inputs[1]),
        .wake_count(inputs[5:2]),
        .bias_en(outputs[0]),
        .precharge(outputs[1]),
        .ready(outputs[2])
    );

endmodule
