`timescale 1ns / 1ps

module ravdrive_seq #(
    parameter int RELEASE_CLOCKS = 5,
    parameter int FLOOR = 12
) (
    input  logic       clk,
    input  logic       en,
    input  logic [3:0] wake_count,
    output logic       bias_en,
    output logic       precharge,
    output logic       ready
);

    logic       clock_gate_shut;
    logic       clock_on;
    logic       enabled_clk;
    logic [1:0] synchronizer;
    logic       enabled;
    logic       gate_open;
    logic       gated_clk;
    logic [3:0] count;
    logic       released;
    logic [3:0] target;

    // clock gate on en
    // The clock stops while en is low, so that the logic draws only leakage in power-down. The latch opens only while
    // clk is low, so a change of en never cuts a clock pulse short. en low clears it and also holds its gate shut, so
    // that clk toggles no more than one gate input in power-down.
    assign clock_gate_shut = clk | ~en;
    always_latch begin
        if (!en) clock_on = 1'b0;
        else if (!clock_gate_shut) clock_on = 1'b1;
    end
    assign enabled_clk = clk & clock_on;

    // enable synchroniser
    always_ff @(posedge enabled_clk or negedge en) begin
        if (!en) synchronizer <= 2'b00;
        else synchronizer <= {synchronizer[0], 1'b1};
    end
    assign enabled = synchronizer[1];

    // counter clock gate
    // The latch is transparent while the clock is low, so the gate opens and closes only between pulses.
    always_latch begin
        if (!enabled_clk) gate_open = enabled;
    end
    assign gated_clk = enabled_clk & gate_open;

    assign target = (wake_count < 4'(FLOOR)) ? 4'(FLOOR) : wake_count;

    // precharge release, then the wake count
    always_ff @(posedge gated_clk or negedge en) begin
        if (!en) begin
            count <= '0;
            released <= 1'b0;
            ready <= 1'b0;
        end else if (!released) begin
            if (count == 4'(RELEASE_CLOCKS - 1)) begin
                released <= 1'b1;
                count <= '0;
            end else begin
                count <= count + 4'd1;
            end
        end else if (!ready) begin
            if (count == target - 4'd1) ready <= 1'b1;
            else count <= count + 4'd1;
        end
    end

    // bias and precharge follow en without the clock
    assign bias_en = en;
    assign precharge = en & ~released;

endmodule
