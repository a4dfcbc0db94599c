// ----------------------------------------------------------------------------
// wakeup_tb.sv   Wake-up and ring frequency of the macro model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module wakeup_tb;

    localparam real T_EN_NS   = 10e3;
    localparam real T_END_NS  = 420e3;
    localparam real T_AVG_NS  = 400e3;
    localparam real SAMPLE_NS = 100.0;

    real  VDDH = 0.0;
    real  VDDL = 0.0;
    real  VSS  = 0.0;
    logic en   = 1'b0;
    real  vref;
    logic clk, ready;

    trickle_refclock dut (.VDDH, .VDDL, .VSS, .en, .vref, .clk, .ready);

    // ---- supplies and enable ----------------------------------------------------
    // Both rails ramp from zero in 2 us and en rises at 10 us, as in the wakeup
    // deck.

    real vddh, vddl;

    initial begin
        if (!$value$plusargs("vddh=%f", vddh) || !$value$plusargs("vddl=%f", vddl))
            $fatal(1, "wakeup_tb: +vddh=V and +vddl=V are required");
        for (int i = 1; i <= 20; i++) begin
            #(SAMPLE_NS);
            VDDH = vddh * i / 20.0;
            VDDL = vddl * i / 20.0;
        end
        #(T_EN_NS - 20 * SAMPLE_NS);
        en = 1'b1;
    end

    // ---- ring frequency over rises 3 to 9 after core_ok ---------------------------

    real t_core_ok = -1.0;
    real t_third   = -1.0;
    real t_ninth   = -1.0;
    real t_first   = -1.0;

    initial begin
        @(posedge dut.core_ok);
        t_core_ok = $realtime;
        repeat (3) @(posedge dut.clk_ring);
        t_third = $realtime;
        repeat (6) @(posedge dut.clk_ring);
        t_ninth = $realtime;
    end

    initial begin
        @(posedge en);
        @(posedge dut.clk_ring);
        t_first = $realtime;
    end

    // ---- ready and vref ----------------------------------------------------------

    real t_ready    = -1.0;
    real vref_ready = 0.0;
    real vref_sum   = 0.0;
    int  samples    = 0;

    initial begin
        @(posedge ready);
        t_ready    = $realtime;
        vref_ready = vref;
    end

    int clk_early;

    initial begin
        clk_early = 0;
        forever begin
            @(posedge clk);
            if (t_ready < 0.0)
                clk_early++;
        end
    end

    initial begin
        #(T_AVG_NS);
        while ($realtime < T_END_NS) begin
            vref_sum += vref;
            samples++;
            #(SAMPLE_NS);
        end
    end

    // ---- figures ---------------------------------------------------------------

    initial begin
        real vref_final;

        #(T_END_NS + 1.0);
        vref_final = vref_sum / samples;
        if (t_core_ok < 0.0 || t_ninth < 0.0 || t_first < 0.0 || t_ready < 0.0)
            $fatal(1, "wakeup_tb: core_ok, the ninth ring rise or ready never came");

        $display("t_core_ok_us = %.6g", (t_core_ok - T_EN_NS) / 1e3);
        $display("t_first_edge_us = %.6g", (t_first - T_EN_NS) / 1e3);
        $display("f_ring_khz = %.6g", 6.0 / (t_ninth - t_third) * 1e6);
        $display("t_ready_us = %.6g", (t_ready - T_EN_NS) / 1e3);
        $display("vref_ready_v = %.6g", vref_ready);
        $display("vref_final_v = %.6g", vref_final);
        $display("vref_error_at_ready_pct = %.6g", (vref_ready - vref_final) / vref_final * 100.0);
        $display("clk_before_ready = %0d", clk_early);
        $finish;
    end

endmodule
