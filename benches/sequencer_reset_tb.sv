// ----------------------------------------------------------------------------
// sequencer_reset_tb.sv   Sequencer reset with the clock held high
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real SETTLE_NS = 10.0;
    localparam real SAMPLE_NS = 10.0;
    localparam real HOLD_NS   = 2000.0;
    localparam real HALF_NS   = 500.0;
    localparam int  CYCLES    = 24;

    logic clk_ring;
    logic run_l;
    wire  ready;
    wire  clk_gated;
    bit   finished = 1'b0;

    sequencer dut (.clk_ring, .run_l, .ready, .clk_gated);

    // ---- stimulus ----------------------------------------------------------------
    // The drivers settle 1 ns after time zero, as the down-shifter's output does,
    // so the flops see the falling edge of their reset.

    initial begin
        #1.0;
        clk_ring = 1'b1;
        run_l    = 1'b0;

        // reset held with the clock high, then released with it still high
        #(HOLD_NS);
        run_l = 1'b1;
        #(HOLD_NS);

        repeat (CYCLES) begin
            clk_ring = 1'b0;
            #(HALF_NS);
            clk_ring = 1'b1;
            #(HALF_NS);
        end

        // reset again in a clock-high phase, then a second wake-up
        #(HALF_NS / 2.0);
        run_l = 1'b0;
        #(HOLD_NS);
        run_l = 1'b1;
        repeat (CYCLES) begin
            #(HALF_NS);
            clk_ring = 1'b0;
            #(HALF_NS);
            clk_ring = 1'b1;
        end
        #(HALF_NS);
        finished = 1'b1;
    end

    // ---- unknown outputs ----------------------------------------------------------

    int unknown      = 0;
    int samples      = 0;
    int wakeups      = 0;
    int clock_pulses = 0;

    always @(posedge ready) wakeups++;
    always @(posedge clk_gated) clock_pulses++;

    initial begin
        #(1.0 + SETTLE_NS);
        while (!finished) begin
            samples++;
            if ($isunknown(ready) || $isunknown(clk_gated)) begin
                if (unknown == 0)
                    $display("FAIL unknown_output at %0.1f ns: ready %b, clk_gated %b",
                             $realtime, ready, clk_gated);
                unknown += $isunknown(ready) + $isunknown(clk_gated);
            end
            #(SAMPLE_NS);
        end
        if (samples < 1000 || wakeups != 2 || clock_pulses < 2 * CYCLES / 2)
            $fatal(1, "sequencer_reset_tb: %0d samples, %0d wake-ups, %0d clock pulses, the run did not work",
                   samples, wakeups, clock_pulses);
        $display("sequencer_reset_tb: %0d samples, %0d wake-ups, %0d clock pulses",
                 samples, wakeups, clock_pulses);
        $display("result unknown_outputs %0d", unknown);
        $finish;
    end

endmodule
