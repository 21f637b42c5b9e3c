// Reset test of the sequencer, for the RTL or a gate netlist

`timescale 1ps / 1ps

module reset_tb;

    localparam int period = 5000;
    localparam int idle_cycles = 20;
    localparam int clock_cycles = 200;
    localparam int step = 250;

    logic       clk = 1'bx;
    logic       en = 1'bx;
    logic [3:0] count = 4'bxxxx;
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

    int unknown = 0;
    int samples = 0;

    // The outputs are copied first, because Icarus reports a concatenation of
    // nets as unknown in $isunknown even when every bit is known.
    task automatic sample();
        logic [2:0] outputs;
        outputs = {fc, pd, ready};
        samples++;
        if ($isunknown(outputs)) begin
            unknown++;
            if (unknown <= 20) $display("unknown output at %0t ps: fc %b, pd %b, ready %b", $time, fc, pd, ready);
        end
    endtask

    // Every input starts unknown. en goes low with clk still unknown, and clk
    // starts idle_cycles later. Samples fall 1 ps after each clock edge and
    // nine times in between, and count stays unknown throughout.
    initial begin
        #(4 * period);
        en = 1'b0;
        #(idle_cycles * period);
        clk = 1'b0;
        forever #(period / 2) clk = ~clk;
    end

    initial begin
        #(4 * period + 1);
        repeat ((idle_cycles + clock_cycles) * period / step) begin
            sample();
            #step;
        end

        $display("%0d samples over %0d clock periods", samples, idle_cycles + clock_cycles);
        $display("unknown = %0d", unknown);
        $finish;
    end

endmodule
