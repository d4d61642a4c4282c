`timescale 1ns / 1ps

module sequencer_reset;

    localparam int CLOCK_NS = 20;
    localparam int WAKE_CLOCKS = 2 + 5 + 15;

    logic       en = 1'b1;
    logic [3:0] wake_count = 4'd15;
    logic       running_clk = 1'b0;
    logic       stopped_clk = 1'b0;
    logic       running_clock_on = 1'b1;
    logic       stopped_clock_on = 1'b1;
    int         unknown_outputs = 0;

    // designs under test
    // Neither instance has had en low since time zero, so every register starts unknown. The first has its
    // clock running when en falls, the second has its clock stopped high.
    wire [2:0] running_outputs;
    wire [2:0] stopped_outputs;

    ravdrive_seq running (
        .clk(running_clk),
        .en(en),
        .wake_count(wake_count),
        .bias_en(running_outputs[0]),
        .precharge(running_outputs[1]),
        .ready(running_outputs[2])
    );

    ravdrive_seq stopped (
        .clk(stopped_clk),
        .en(en),
        .wake_count(wake_count),
        .bias_en(stopped_outputs[0]),
        .precharge(stopped_outputs[1]),
        .ready(stopped_outputs[2])
    );

    function automatic string output_name(input int bit_index);
        case (bit_index)
            0: return "bias_en";
            1: return "precharge";
            default: return "ready";
        endcase
    endfunction

    // clocks
    always #(CLOCK_NS / 2) if (running_clock_on) running_clk = ~running_clk;
    always #(CLOCK_NS / 2) if (stopped_clock_on) stopped_clk = ~stopped_clk;

    // unknown output count
    task automatic check(input string moment);
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            if ($isunknown(running_outputs[bit_index])) begin
                unknown_outputs++;
                $display("UNKNOWN %t, %s: %s of the instance with its clock running is %b", $realtime, moment,
                         output_name(bit_index), running_outputs[bit_index]);
            end
            if ($isunknown(stopped_outputs[bit_index])) begin
                unknown_outputs++;
                $display("UNKNOWN %t, %s: %s of the instance with its clock stopped is %b", $realtime, moment,
                         output_name(bit_index), stopped_outputs[bit_index]);
            end
        end
    endtask

    task automatic check_for(input int clocks, input string moment);
        repeat (2 * clocks) begin
            #(CLOCK_NS / 2);
            check(moment);
        end
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // unknown registers, en high, clocks running
        #53;
        stopped_clock_on = 1'b0;
        #10;

        // Registers with initial values would make this test pass without a reset, so it stops without its figure.
        if (!($isunknown(running_outputs[2]) && $isunknown(running_outputs[1])
              && $isunknown(stopped_outputs[2]) && $isunknown(stopped_outputs[1]))) begin
            $display("ERROR %t: precharge and ready are known before en fell, so the test has no unknown start",
                     $realtime);
            $finish;
        end

        // en low with one clock running and one stopped high
        en = 1'b0;
        #1;
        check("1 ns after en fell");
        check_for(10, "en low");

        // the clocks swapped, the first stopped low
        #2;
        running_clock_on = 1'b0;
        stopped_clock_on = 1'b1;
        check_for(10, "en low, clocks swapped");

        // reset released, both clocks running, a whole wake
        running_clock_on = 1'b1;
        #3;
        en = 1'b1;
        #1;
        check("1 ns after en rose");
        check_for(WAKE_CLOCKS + 3, "during the wake");
        if (running_outputs[2] !== 1'b1 || stopped_outputs[2] !== 1'b1)
            $display("NOTE %t: ready is %b and %b after the wake", $realtime, running_outputs[2], stopped_outputs[2]);

        // en low again
        en = 1'b0;
        #1;
        check("1 ns after en fell again");
        check_for(3, "en low after the wake");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
