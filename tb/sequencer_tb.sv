// Self-checking testbench of the wake-up sequencer

`timescale 1ps / 1ps

module sequencer_tb;

    localparam int period = 5000;
    localparam int high_time = 2450;
    localparam int cycle_limit = 20000;

    logic       clk;
    logic       en;
    logic [3:0] count;
    wire        fc;
    wire        pd;
    wire        ready;

    sequencer dut (
        .clk  (clk),
        .en   (en),
        .count(count),
        .fc   (fc),
        .pd   (pd),
        .ready(ready)
    );

    int    failures = 0;
    string case_name = "start";

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            if (failures <= 50) $display("FAIL at %0t ps, %s: %s", $time, case_name, message);
        end
    endtask

    // clock, 200 MHz with jitter, held at either level on request
    bit  hold_low = 0;
    bit  hold_high = 0;
    time next_rise = 2500;
    time last_rise = 0;
    int  edge_number = 0;
    int  jitter_seed = 17;

    initial begin
        int jitter;
        clk = 1'b0;
        forever begin
            #(next_rise - $time);
            if (hold_low) wait (!hold_low);
            edge_number++;
            last_rise = $time;
            clk = 1'b1;
            #high_time;
            if (hold_high) wait (!hold_high);
            jitter = $random(jitter_seed) % 31;
            next_rise = $time + int'(period - high_time + jitter);
            clk = 1'b0;
        end
    end

    // Every wait below is bounded in cycles, so this fires only when the
    // testbench itself hangs, and the summary is then never printed.
    initial begin
        #(longint'(cycle_limit) * period);
        $fatal(1, "testbench passed %0d clock periods without finishing", cycle_limit);
    end

    // bias model
    //
    // The collector current is kept relative to its settled value and moved
    // exactly between output changes. With fast-charge it settles within 5%
    // 4.4 ns after the edge, the slowest the wake bench measured. The mirror
    // alone is given an assumed 20 ns time constant, and pd empties the bias
    // with 0.5 ns.
    localparam real fast_tau = 4400.0 / $ln(20.0);
    localparam real slow_tau = 20000.0;
    localparam real off_tau = 500.0;

    real current = 0.0;
    real target = 0.0;
    real tau = off_tau;
    time last_update = 0;

    function automatic real bias_now();
        return target + (current - target) * $exp(-($realtime - last_update) / tau);
    endfunction

    always @(fc or pd) begin
        current = bias_now();
        last_update = $time;
        if (pd !== 1'b0) begin
            target = 0.0;
            tau = off_tau;
        end else begin
            target = 1.0;
            tau = fc === 1'b1 ? fast_tau : slow_tau;
        end
    end

    // reference timeline
    //
    // Any en change restarts the timeline. Counting rising edges of clk while
    // en is high, the first two belong to the synchroniser, and fast-charge
    // ends at the first edge k >= 3 at which k - 3 reaches the count of that
    // moment. Each edge is read 1 ps late, so en falling in the same time step
    // cancels it, as the asynchronous clear does.
    int reference_edges = 0;
    bit reference_done = 0;

    always @(en) begin
        reference_edges = 0;
        reference_done = 0;
    end

    always @(posedge clk) begin
        #1;
        if (en === 1'b1 && !reference_done) begin
            reference_edges++;
            if (reference_edges >= 3 && reference_edges - 3 >= count) reference_done = 1;
        end
    end

    // continuous comparison
    //
    // Outputs are sampled every 100 ps and the sample is kept only when no
    // input moved from 2 ps before it to 1 ps after, which keeps the 1 ps lag
    // of the reference and same-step races out. Each departure from the
    // reference counts once.
    time last_change = 0;
    bit  bad_fc = 0;
    bit  bad_pd = 0;
    bit  bad_ready = 0;
    bit  bad_unknown = 0;
    bit  bad_overlap = 0;

    always @(clk or en or count) last_change = $time;

    task automatic compare(input logic actual, input logic expected, inout bit bad, input string message);
        if (actual !== expected) begin
            if (!bad) check(0, message);
            bad = 1;
        end else begin
            bad = 0;
        end
    endtask

    initial begin
        logic [2:0] outputs;
        logic       level;
        bit         done;
        forever begin
            #99;
            outputs = {fc, pd, ready};
            level = en;
            done = reference_done;
            #1;
            if (last_change + 3 <= $time && !$isunknown(level)) begin
                compare(outputs[2], level && !done, bad_fc, $sformatf("fc is %b against the reference", outputs[2]));
                compare(outputs[1], !level, bad_pd, $sformatf("pd is %b against the reference", outputs[1]));
                compare(outputs[0], level && done, bad_ready, $sformatf("ready is %b against the reference", outputs[0]));
                compare($isunknown(outputs), 1'b0, bad_unknown, $sformatf("outputs %b with en known", outputs));
                compare(outputs[2] && outputs[0], 1'b0, bad_overlap, "fc and ready both high");
            end
        end
    end

    // edge checks
    int  ready_rises = 0;
    time fc_fall = 0;

    always @(en) begin
        #1;
        if (!$isunknown(en)) begin
            check(pd === !en, "pd did not follow en at once");
            if (en) check(fc === 1'b1, "fc did not rise with en");
            else check({fc, ready} === 2'b00, "fc and ready did not clear with en");
        end
    end

    always @(negedge fc) fc_fall = $time;

    always @(posedge fc or posedge ready) begin
        #1;
        check(!(fc === 1'b1 && ready === 1'b1), "fc and ready both high");
    end

    always @(posedge ready) begin
        #1;
        if (ready === 1'b1) begin
            ready_rises++;
            check(bias_now() > 0.95, $sformatf("bias at %.1f%% of settled when ready rose", 100.0 * bias_now()));
        end
    end

    // stimulus helpers
    task automatic cycles(input int number);
        repeat (number) @(posedge clk);
    endtask

    // Waits until offset ps from a rising clk edge, before it when negative.
    // Offset 0 lands on the edge by time, in the same step as the clock.
    task automatic edge_offset(input int offset);
        if (offset <= 0) begin
            @(negedge clk);
            #(longint'(next_rise) - longint'($time) + offset);
        end else begin
            @(posedge clk);
            #offset;
        end
    endtask

    task automatic at_edge(input int first, input int number, input int offset);
        if (offset <= 0) begin
            while (edge_number < first + number - 1) @(posedge clk);
            @(negedge clk);
            #(longint'(next_rise) - longint'($time) + offset);
        end else begin
            while (edge_number < first + number) @(posedge clk);
            #offset;
        end
    endtask

    task automatic sleep(input int number);
        en = 1'b0;
        cycles(number);
    endtask

    task automatic wait_release(input int limit);
        for (int i = 0; i < limit && fc === 1'b1; i++) begin
            @(posedge clk or negedge fc);
            #1;
        end
    endtask

    // one fast-charge, en edge to ready
    task automatic check_release(input time start, input int first, input int expected);
        int edges;
        #1;
        wait_release(expected + 6);
        edges = edge_number - first;
        check(fc === 1'b0, $sformatf("fc still high %0d edges after en", edges));
        if (fc === 1'b0) begin
            check(edges == expected, $sformatf("fc released after %0d clock edges, expected %0d", edges, expected));
            check(fc_fall == last_rise, "fc released away from a clock edge");
            check(ready === 1'b1, "ready did not rise as fc was released");
            $display("%s: fc %.2f ns, %0d edges", case_name, (fc_fall - start) / 1000.0, edges);
        end
    endtask

    task automatic hold_ready(input int number);
        repeat (number) begin
            @(posedge clk);
            #1;
            check(ready === 1'b1 && fc === 1'b0, "ready or fc changed after the release");
        end
    endtask

    // wake-up with a fixed count
    task automatic wake(input int value, input int offset);
        time start;
        int  first;
        case_name = $sformatf("count %0d, en %0d ps from an edge", value, offset);
        count = value;
        sleep(4);
        edge_offset(offset);
        en = 1'b1;
        start = $time;
        first = edge_number;
        check_release(start, first, value + 3);
        if (value == 0) begin
            check(fc_fall - start >= 2 * period - 100 && fc_fall - start <= 3 * period + 100,
                  "count 0 gave fc outside 2 to 3 clock periods");
        end
        hold_ready(3);
    endtask

    // count changed mid-period, release edge worked out by hand
    task automatic wake_changed(input int old_value, input int after_edge, input int new_value, input int expected);
        time start;
        int  first;
        case_name = $sformatf("count %0d changed to %0d after edge %0d", old_value, new_value, after_edge);
        count = old_value;
        sleep(4);
        edge_offset(1500);
        en = 1'b1;
        start = $time;
        first = edge_number;
        at_edge(first, after_edge, 2000);
        count = new_value;
        check_release(start, first, expected);
        hold_ready(3);
    endtask

    // en dropped near an edge of a count 5 wake-up
    task automatic drop_at(input int number, input int offset);
        int first;
        int rises;
        case_name = $sformatf("en dropped %0d ps from edge %0d, count 5", offset, number);
        count = 5;
        sleep(4);
        edge_offset(700);
        en = 1'b1;
        first = edge_number;
        at_edge(first, number, offset);
        en = 1'b0;
        rises = ready_rises;
        cycles(30);
        check(ready_rises == rises, "ready rose after en fell");
    endtask

    // main sequence
    initial begin
        en = 1'bx;
        count = 4'd0;
        #3000;
        en = 1'b0;
        cycles(4);

        // every count, en placed near and away from clock edges
        begin
            int offsets[8];
            offsets = '{-100, 100, -1, 1, -20, 20, -2400, 2400};
            for (int value = 0; value < 16; value++) begin
                wake(value, offsets[value % 8]);
            end
            foreach (offsets[i]) wake(0, offsets[i]);
            wake(1, -1);
            wake(1, 1);
            wake(15, -1);
            wake(15, 1);
        end

        // counter stops at 15, and a later count does not disturb ready
        case_name = "count 15 held long after ready";
        hold_ready(40);
        case_name = "count changed after ready";
        count = 4'd0;
        hold_ready(3);
        count = 4'd9;
        hold_ready(3);

        // count changed mid-sequence
        wake_changed(2, 4, 9, 12);
        wake_changed(1, 3, 15, 18);
        wake_changed(12, 9, 3, 10);
        wake_changed(10, 6, 4, 7);
        wake_changed(8, 1, 0, 3);
        wake_changed(15, 16, 14, 17);

        // en dropped mid-sequence
        drop_at(1, 2000);
        drop_at(2, -50);
        drop_at(6, 2000);
        drop_at(7, -50);
        drop_at(7, 50);
        wake(5, 300);

        // en dropped on the release edge (count 5 releases on edge 8)
        drop_at(8, -1);
        drop_at(8, 0);
        begin
            int first;
            int rises;
            case_name = "en dropped on the event of the release edge, count 5";
            count = 5;
            sleep(4);
            edge_offset(700);
            en = 1'b1;
            first = edge_number;
            while (edge_number < first + 7) @(posedge clk);
            @(posedge clk);
            en = 1'b0;
            rises = ready_rises;
            cycles(30);
            check(ready_rises == rises, "ready rose after en fell");
        end
        begin
            int rises;
            rises = ready_rises;
            drop_at(8, 5);
            check(ready_rises == rises + 1, "ready did not rise for the 5 ps before en fell");
        end
        wake(5, -300);

        // en pulses shorter than a clock period
        begin
            int rises;
            count = 4'd0;
            sleep(4);
            rises = ready_rises;

            case_name = "2 ns en pulse between edges";
            edge_offset(500);
            en = 1'b1;
            #1000;
            check(fc === 1'b1 && pd === 1'b0, "fc or pd did not follow the pulse");
            #1000;
            en = 1'b0;

            case_name = "1 ns en pulse across an edge";
            edge_offset(-500);
            en = 1'b1;
            #1000;
            en = 1'b0;

            case_name = "100 ps en pulse across an edge";
            edge_offset(-30);
            en = 1'b1;
            #100;
            en = 1'b0;

            case_name = "3 ns en pulse train";
            for (int i = 0; i < 12; i++) begin
                #(1900 + 37 * i);
                en = 1'b1;
                #3000;
                en = 1'b0;
            end

            cycles(20);
            check(ready_rises == rises, "a short en pulse raised ready");
        end

        // short en low pulses restart the sequence
        begin
            time start;
            int  first;
            case_name = "1 ns en low pulse mid-sequence, count 4";
            count = 4'd4;
            sleep(4);
            edge_offset(900);
            en = 1'b1;
            first = edge_number;
            at_edge(first, 4, -500);
            en = 1'b0;
            #1000;
            en = 1'b1;
            start = $time;
            first = edge_number;
            check_release(start, first, 7);
            hold_ready(2);

            case_name = "300 ps en low pulse after ready, count 4";
            edge_offset(2000);
            en = 1'b0;
            #300;
            en = 1'b1;
            start = $time;
            first = edge_number;
            check_release(start, first, 7);
            hold_ready(2);
        end

        // stopped clock
        begin
            time start;
            int  first;
            int  rises;

            case_name = "clock held low mid-sequence, count 3";
            count = 4'd3;
            sleep(4);
            edge_offset(-200);
            en = 1'b1;
            start = $time;
            first = edge_number;
            at_edge(first, 2, 500);
            hold_low = 1;
            #(200 * period);
            check(fc === 1'b1 && ready === 1'b0 && edge_number == first + 2, "outputs moved while the clock was held");
            hold_low = 0;
            check_release(start, first, 6);
            hold_ready(2);

            case_name = "clock held high mid-sequence, count 3";
            sleep(4);
            edge_offset(-200);
            en = 1'b1;
            start = $time;
            first = edge_number;
            at_edge(first, 4, 100);
            hold_high = 1;
            #(200 * period);
            check(fc === 1'b1 && ready === 1'b0 && edge_number == first + 4, "outputs moved while the clock was held");
            hold_high = 0;
            check_release(start, first, 6);
            hold_ready(2);

            case_name = "en raised while the clock is held, count 0";
            count = 4'd0;
            sleep(4);
            edge_offset(1000);
            hold_low = 1;
            #(10 * period);
            en = 1'b1;
            start = $time;
            first = edge_number;
            #(50 * period);
            check(fc === 1'b1 && pd === 1'b0 && ready === 1'b0, "fc, pd or ready wrong with en high and no clock");
            hold_low = 0;
            check_release(start, first, 3);
            hold_ready(2);

            case_name = "en dropped while the clock is held, count 2";
            count = 4'd2;
            sleep(4);
            edge_offset(-200);
            en = 1'b1;
            first = edge_number;
            at_edge(first, 3, 500);
            hold_low = 1;
            #(20 * period);
            en = 1'b0;
            rises = ready_rises;
            #(20 * period);
            hold_low = 0;
            cycles(20);
            check(ready_rises == rises, "ready rose after en fell");

            case_name = "clock held after ready, count 1";
            count = 4'd1;
            sleep(4);
            edge_offset(100);
            en = 1'b1;
            start = $time;
            first = edge_number;
            check_release(start, first, 4);
            edge_offset(2600);
            hold_high = 1;
            #(100 * period);
            check(ready === 1'b1 && fc === 1'b0, "ready or fc changed while the clock was held");
            hold_high = 0;
            hold_ready(4);
        end

        // back to sleep
        case_name = "final sleep";
        sleep(10);
        check({fc, pd, ready} === 3'b010, "outputs wrong in sleep");

        $display("%0d ready edges, %0d clock edges", ready_rises, edge_number);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
