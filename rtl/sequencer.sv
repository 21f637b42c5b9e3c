// Wake-up sequencer for the Bilkora bias.
//
// Raising en asserts fc and releases pd at once, with no clock involved, and
// removes the asynchronous reset from a two-stage synchroniser. Once the
// synchronised enable is high, the counter runs for count cycles of clk, then
// fc is released and ready is raised. Dropping en clears everything
// immediately, so the amplifier goes straight back to sleep.

`timescale 1ps / 1ps

module sequencer (
    input  logic       clk,
    input  logic       en,
    input  logic [3:0] count,
    output logic       fc,
    output logic       pd,
    output logic       ready
);

    logic [1:0] sync;
    logic [3:0] elapsed;
    logic       done;

    // en synchroniser, reset while en is low
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync <= 2'b00;
        end else begin
            sync <= {sync[0], 1'b1};
        end
    end

    // Fast-charge length. The counter stops at count and compares with >=,
    // so a count changed mid-sequence can end the wait but never wraps it.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            elapsed <= 4'd0;
            done    <= 1'b0;
        end else if (sync[1] && !done) begin
            if (elapsed >= count) begin
                done <= 1'b1;
            end else begin
                elapsed <= elapsed + 4'd1;
            end
        end
    end

    assign fc    = en & ~done;
    assign pd    = ~en;
    assign ready = done;

endmodule
