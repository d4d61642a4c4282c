`timescale 1ns / 1ps

module sequencer_bench;

    localparam int CLOCK_NS = 20;
    localparam int SYNCHRONISER_CLOCKS = 2;
    localparam int RELEASE_CLOCKS = 5;
    localparam int FLOOR = 12;
    localparam int EDGES = 64;
    localparam int PRECHARGE_EDGE = SYNCHRONISER_CLOCKS + RELEASE_CLOCKS;

    logic       clk = 1'b0;
    logic       clock_running = 1'b0;
    logic       en;
    logic [3:0] wake_count = 4'd0;
    logic       checking = 1'b0;
    int         failures = 0;
    string      case_name = "power-up";

    // designs under test
    // Both the module and the wrapper that d_cosim runs are checked, so that a swapped vector bit is caught.
    wire [2:0] direct_outputs;
    wire [2:0] wrapped_outputs;

    ravdrive_seq direct (
        .clk(clk),
        .en(en),
        .wake_count(wake_count),
        .bias_en(direct_outputs[0]),
        .precharge(direct_outputs[1]),
        .ready(direct_outputs[2])
    );

    ravdrive_seq_cosim wrapped (
        .inputs({wake_count, en, clk}),
        .outputs(wrapped_outputs)
    );

    function automatic logic [2:0] observed(input int instance_index);
        return instance_index == 0 ? direct_outputs : wrapped_outputs;
    endfunction

    function automatic string instance_name(input int instance_index);
        return instance_index == 0 ? "ravdrive_seq" : "ravdrive_seq_cosim";
    endfunction

    function automatic string output_name(input int bit_index);
        case (bit_index)
            0: return "bias_en";
            1: return "precharge";
            default: return "ready";
        endcase
    endfunction

    // clock
    // Every clock edge falls on a multiple of 10 ns and every en change 3 or more ns away from one.
    always #(CLOCK_NS / 2) if (clock_running) clk = ~clk;

    // reference model
    // The plan's behaviour counted in rising clock edges seen with en high since en last rose. Two edges
    // synchronise en, precharge falls on the fifth edge after that, and ready rises max(wake_count, floor) edges
    // later and holds until en falls. en low clears every output at once.
    int      clocks_since_en = 0;
    realtime edge_time [EDGES];

    always @(posedge en) clocks_since_en = 0;

    always @(posedge clk) begin
        if (en === 1'b1) begin
            if (clocks_since_en < EDGES) edge_time[clocks_since_en] = $realtime;
            clocks_since_en++;
        end
    end

    function automatic int target();
        return wake_count < FLOOR ? FLOOR : int'(wake_count);
    endfunction

    function automatic logic [2:0] expected();
        logic bias;
        logic precharge;
        logic ready;
        bias = en === 1'b1;
        precharge = bias && clocks_since_en < PRECHARGE_EDGE;
        ready = bias && clocks_since_en >= PRECHARGE_EDGE + target();
        return {ready, precharge, bias};
    endfunction

    // output comparison
    task automatic compare(input string moment);
        logic [2:0] model;
        logic [2:0] seen;
        model = expected();
        for (int instance_index = 0; instance_index < 2; instance_index++) begin
            seen = observed(instance_index);
            for (int bit_index = 0; bit_index < 3; bit_index++) begin
                if (seen[bit_index] !== model[bit_index]) begin
                    failures++;
                    $display("FAIL %t, %s, %s: %s of %s is %b, model %b", $realtime, case_name, moment,
                             output_name(bit_index), instance_name(instance_index), seen[bit_index],
                             model[bit_index]);
                end
            end
        end
    endtask

    always @(posedge clk) if (checking) #1 compare("after a rising clock edge");
    always @(negedge clk) if (checking) #1 compare("after a falling clock edge");
    always @(en) if (checking) #1 compare("after an en edge");

    // edge times of each wake
    realtime precharge_fall [2];
    realtime ready_rise [2];

    always @(posedge en) begin
        for (int instance_index = 0; instance_index < 2; instance_index++) begin
            precharge_fall[instance_index] = -1.0;
            ready_rise[instance_index] = -1.0;
        end
    end

    always @(negedge direct_outputs[1]) if (en === 1'b1) precharge_fall[0] = $realtime;
    always @(negedge wrapped_outputs[1]) if (en === 1'b1) precharge_fall[1] = $realtime;
    always @(posedge direct_outputs[2]) ready_rise[0] = $realtime;
    always @(posedge wrapped_outputs[2]) ready_rise[1] = $realtime;

    function automatic bit same_time(input realtime first, input realtime second);
        return first - second < 0.001 && second - first < 0.001;
    endfunction

    task automatic wake_failure(input int instance_index, input string message);
        failures++;
        $display("FAIL %t, %s: %s of %s", $realtime, case_name, message, instance_name(instance_index));
    endtask

    // Called with en still high after a whole wake. Where the clock ran steadily since en rose, ready must also
    // rise 20 ns times the count after the precharge fall.
    task automatic check_wake(input bit steady_clock);
        int      ready_edge;
        realtime release_time;
        realtime ready_time;
        ready_edge = PRECHARGE_EDGE + target();
        if (clocks_since_en < ready_edge) begin
            failures++;
            $display("FAIL %t, %s: the case ended %0d clock edges after en, before the expected ready edge",
                     $realtime, case_name, clocks_since_en);
        end else begin
            release_time = edge_time[PRECHARGE_EDGE - 1];
            ready_time = edge_time[ready_edge - 1];
            for (int instance_index = 0; instance_index < 2; instance_index++) begin
                if (!same_time(precharge_fall[instance_index], release_time))
                    wake_failure(instance_index, $sformatf("precharge fell at %0.3f ns, not at %0.3f ns on edge %0d",
                                                           precharge_fall[instance_index], release_time,
                                                           PRECHARGE_EDGE));
                if (!same_time(ready_rise[instance_index], ready_time))
                    wake_failure(instance_index, $sformatf("ready rose at %0.3f ns, not at %0.3f ns on edge %0d",
                                                           ready_rise[instance_index], ready_time, ready_edge));
                if (steady_clock && !same_time(ready_rise[instance_index] - precharge_fall[instance_index],
                                               CLOCK_NS * target()))
                    wake_failure(instance_index, $sformatf("ready rose %0.3f ns after the precharge fall, not %0d ns",
                                                           ready_rise[instance_index] - precharge_fall[instance_index],
                                                           CLOCK_NS * target()));
            end
        end
    endtask

    // stimulus helpers
    // Waits in half clock periods and compares at each step, so that a stopped clock is watched too.
    task automatic run_for(input int clocks);
        repeat (2 * clocks) begin
            #(CLOCK_NS / 2);
            compare("while waiting");
        end
    endtask

    task automatic stop_clock(input logic level);
        if (clk !== level) #(CLOCK_NS / 2);
        clock_running = 1'b0;
    endtask

    task automatic align_clock_low();
        if (clk === 1'b1) #(CLOCK_NS / 2);
    endtask

    task automatic new_case(input string name, input int count);
        case_name = name;
        wake_count = 4'(count);
        run_for(2);
    endtask

    task automatic full_wake();
        en = 1'b1;
        run_for(PRECHARGE_EDGE + target() + 3);
        check_wake(1'b1);
    endtask

    task automatic power_down();
        en = 1'b0;
        run_for(3);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // en unknown at power-up, then low
        #3;
        en = 1'b0;
        checking = 1'b1;
        clock_running = 1'b1;
        run_for(4);

        // every wake_count, en rising in either clock phase
        for (int count = 0; count < 16; count++) begin
            new_case($sformatf("wake_count %0d", count), count);
            if (count % 2 == 1) #(CLOCK_NS / 2);
            full_wake();
            power_down();
        end

        // bias_en and precharge rise with en without a clock
        new_case("en rising with the clock stopped low", 15);
        stop_clock(1'b0);
        en = 1'b1;
        run_for(3);
        clock_running = 1'b1;
        run_for(PRECHARGE_EDGE + target() + 3);
        check_wake(1'b1);
        power_down();

        new_case("en rising with the clock stopped high", 0);
        stop_clock(1'b1);
        en = 1'b1;
        run_for(3);
        clock_running = 1'b1;
        run_for(PRECHARGE_EDGE + target() + 3);
        check_wake(1'b1);
        power_down();

        // en dropped during the release count, then a full wake
        new_case("en dropped during the release count", 0);
        en = 1'b1;
        run_for(SYNCHRONISER_CLOCKS + 2);
        en = 1'b0;
        run_for(2);
        full_wake();
        power_down();

        // en dropped during the wake count, then a full wake
        new_case("en dropped during the wake count", 15);
        en = 1'b1;
        run_for(PRECHARGE_EDGE + 5);
        en = 1'b0;
        run_for(2);
        full_wake();
        power_down();

        new_case("en dropped on the last clock of the wake count", 13);
        en = 1'b1;
        run_for(PRECHARGE_EDGE + target() - 1);
        en = 1'b0;
        run_for(2);
        full_wake();
        power_down();

        // en glitched low for less than a clock period, an asynchronous reset
        new_case("en low for 4 ns during the release count", 0);
        en = 1'b1;
        run_for(SYNCHRONISER_CLOCKS + 2);
        en = 1'b0;
        #4;
        en = 1'b1;
        #6;
        run_for(PRECHARGE_EDGE + target() + 3);
        check_wake(1'b1);
        power_down();

        new_case("en low for 14 ns over a rising clock edge during the wake count", 14);
        en = 1'b1;
        run_for(PRECHARGE_EDGE + 6);
        align_clock_low();
        en = 1'b0;
        #14;
        en = 1'b1;
        #6;
        run_for(PRECHARGE_EDGE + target() + 3);
        check_wake(1'b1);
        power_down();

        new_case("en low for 4 ns with ready high", 12);
        full_wake();
        en = 1'b0;
        #4;
        en = 1'b1;
        #6;
        run_for(PRECHARGE_EDGE + target() + 3);
        check_wake(1'b1);
        power_down();

        // en glitched high for less than a clock period, no ready
        new_case("en high for 4 ns between clock edges", 0);
        en = 1'b1;
        #4;
        en = 1'b0;
        #6;
        run_for(PRECHARGE_EDGE + target() + 3);

        new_case("en high for 14 ns over a rising clock edge", 0);
        align_clock_low();
        en = 1'b1;
        #14;
        en = 1'b0;
        #6;
        run_for(PRECHARGE_EDGE + target() + 3);

        // clock stopped while en is high
        new_case("clock stopped high during the release count", 0);
        en = 1'b1;
        run_for(SYNCHRONISER_CLOCKS + 1);
        stop_clock(1'b1);
        run_for(30);
        clock_running = 1'b1;
        run_for(PRECHARGE_EDGE + target() + 3);
        check_wake(1'b0);
        power_down();

        new_case("clock stopped low during the wake count", 15);
        en = 1'b1;
        run_for(PRECHARGE_EDGE + 5);
        stop_clock(1'b0);
        run_for(30);
        clock_running = 1'b1;
        run_for(target());
        check_wake(1'b0);
        power_down();

        new_case("clock stopped one edge before ready", 12);
        en = 1'b1;
        run_for(PRECHARGE_EDGE + target() - 1);
        stop_clock(1'b0);
        run_for(30);
        clock_running = 1'b1;
        run_for(3);
        check_wake(1'b0);
        power_down();

        // en low with the clock stopped
        new_case("en low with ready high and the clock stopped high", 12);
        full_wake();
        stop_clock(1'b1);
        en = 1'b0;
        run_for(5);
        en = 1'b1;
        run_for(3);
        clock_running = 1'b1;
        run_for(PRECHARGE_EDGE + target() + 3);
        check_wake(1'b1);
        power_down();

        new_case("en low during the release count with the clock stopped low", 0);
        en = 1'b1;
        run_for(SYNCHRONISER_CLOCKS + 3);
        stop_clock(1'b0);
        en = 1'b0;
        run_for(5);
        clock_running = 1'b1;
        run_for(10);
        full_wake();
        power_down();

        new_case("en low during the wake count with the clock stopped high", 15);
        en = 1'b1;
        run_for(PRECHARGE_EDGE + 8);
        stop_clock(1'b1);
        en = 1'b0;
        run_for(5);
        clock_running = 1'b1;
        run_for(10);
        full_wake();
        power_down();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
