// ----------------------------------------------------------------------------
// sequencer.sv   Wake-up counter, ready flag and clock gate
// ----------------------------------------------------------------------------

module sequencer #(
    parameter int COUNT = 3
) (
    input  logic clk_ring,
    input  logic run_l,
    output logic ready,
    output logic clk_gated
);

    localparam int WIDTH = (COUNT > 2) ? $clog2(COUNT) : 1;

    logic             gate_open;
    logic             clk_count;
    logic [1:0]       sync;
    logic [WIDTH-1:0] count;

    // ---- clock gate ------------------------------------------------------------
    // gate_open follows ready only while clk_ring is low and is cleared by run_l
    // alone, so clk_gated is low throughout reset even with clk_ring held high.
    // Its complement stops the counter clock once ready is set.

    always_latch begin
        if (!run_l)
            gate_open <= 1'b0;
        else if (!clk_ring)
            gate_open <= ready;
    end

    assign clk_gated = clk_ring & gate_open;
    assign clk_count = clk_ring & ~gate_open;

    // ---- reset synchroniser ----------------------------------------------------
    // It runs on clk_count, which equals clk_ring until ready, so it stops with
    // the counter and draws no clock power afterwards.

    always_ff @(posedge clk_count or negedge run_l) begin
        if (!run_l)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    // ---- wake-up counter and ready flag ----------------------------------------
    // count holds at COUNT - 1 once ready is set, so ready stays high even if
    // the counter clock were to run on.

    always_ff @(posedge clk_count or negedge run_l) begin
        if (!run_l) begin
            count <= '0;
            ready <= 1'b0;
        end else if (sync[1]) begin
            if (count == WIDTH'(COUNT - 1))
                ready <= 1'b1;
            else
                count <= count + 1'b1;
        end
    end

endmodule
