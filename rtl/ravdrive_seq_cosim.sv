`timescale 1ns / 1ps

// One Icarus simulation serves a whole ngspice run, so copies of the sequencer share one d_cosim
// instance. Each copy takes {wake_count, en, clk} and gives {ready, precharge, bias_en}.
module ravdrive_seq_cosim #(
    parameter int COPIES = 1
) (
    input  logic [6*COPIES-1:0] inputs,
    output logic [3*COPIES-1:0] outputs
);

    for (genvar copy = 0; copy < COPIES; copy++) begin : sequencers
        ravdrive_seq sequencer (
            .clk(inputs[6*copy]),
            .en(inputs[6*copy+1]),
            .wake_count(inputs[6*copy+5:6*copy+2]),
            .bias_en(outputs[3*copy]),
            .precharge(outputs[3*copy+1]),
            .ready(outputs[3*copy+2])
        );
    end

endmodule
