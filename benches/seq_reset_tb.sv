// -----------------------------------------------------------------------------
// seq_reset_tb.sv  Reset test of the sequencer for unknown outputs
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module seq_reset_tb;

    localparam real HALF    = 5000.0;   // ns, CLK half period
    localparam real SETTLED = 20.0;     // ns after an edge, past the cells' unit delays
    localparam int  HELD    = 6;        // half periods with RST_N low
    localparam int  STOPPED = 2;        // half periods after release with CLK still stopped
    localparam int  RUNNING = 8;        // half periods with CLK running after release

    logic clk;
    logic rst_n;
    wire  S1A, S1B, S2A, S2B, D1, D2;

    apatite_seq seq (
        .CLK(clk), .RST_N(rst_n),
        .S1A(S1A), .S1B(S1B), .S2A(S2A), .S2B(S2B), .D1(D1), .D2(D2)
    );

    // -------------------------------------------------------------------------
    // Samples
    // -------------------------------------------------------------------------

    int samples = 0;
    int unknown = 0;

    `include "seq_names.svh"

    task automatic sample();
        logic [5:0] seen;
        seen = {S1A, S1B, S2A, S2B, D1, D2};
        samples++;
        for (int k = 0; k < 6; k++)
            if (seen[5-k] !== 1'b0 && seen[5-k] !== 1'b1) begin
                unknown++;
                $display("UNKNOWN %0.3f ns: %s is %b, RST_N %b, CLK %b", $realtime, name_of(k), seen[5-k], rst_n, clk);
            end
    endtask

    // One half period, sampled after its edge and in its middle; CLK toggles
    // only when it runs.
    task automatic half(input bit running, input bit releasing);
        if (running) clk = ~clk;
        #(SETTLED);
        sample();
        #(0.5 * HALF - SETTLED);
        sample();
        if (releasing) begin
            #(0.2 * HALF);
            rst_n = 1'b1;
            #(0.3 * HALF);
        end
        else
            #(0.5 * HALF);
    endtask

    // -------------------------------------------------------------------------
    // Reset from time 0
    // -------------------------------------------------------------------------

    // RST_N goes from X to 0 after #0, when the flip-flops' processes already
    // wait on its edge. With a declaration initializer they see no edge, and the
    // RTL stays unknown until the first CLK edge.
    initial begin : reset
        bit running;

        running = !$test$plusargs("stopped");
        clk     = $test$plusargs("high") ? 1'b1 : 1'b0;
        #0 rst_n = 1'b0;

        repeat (HELD - 1) half(running, 0);
        half(running, 1);
        repeat (STOPPED) half(running, 0);
        repeat (RUNNING) half(1, 0);

        $display("reset_samples = %0d", samples);
        $display("reset_unknown_bits = %0d", unknown);
        $finish;
    end

endmodule
