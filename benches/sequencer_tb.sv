// ----------------------------------------------------------------------------
// sequencer_tb.sv   Self-checking sequencer bench around the macro model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real ON_NS       = 300e3;
    localparam real OFF_NS      = 400e3;
    localparam real SETTLE_NS   = 1.0;
    localparam real SHORT_RATIO = 0.9;
    localparam real VREF_BAND   = 0.01;
    localparam int  WAKES       = 3;
    localparam real SLOWEST_NS  = 25e3;

    real  VDDH = 0.0;
    real  VDDL = 0.0;
    real  VSS  = 0.0;
    logic en   = 1'b0;
    real  vref;
    logic clk, ready;

    trickle_refclock dut (.VDDH, .VDDL, .VSS, .en, .vref, .clk, .ready);

    wire clk_ring = dut.clk_ring;
    wire run_l    = dut.run_l;
    wire run_h    = dut.run_h;
    wire ready_l  = dut.u_sequencer.ready;
    wire clk_l    = dut.u_sequencer.clk_gated;

    int count;

    // ---- checks ------------------------------------------------------------------
    // Each check counts its own failures and prints its name on the first.

    typedef enum int {
        READY_COUNT, READY_MISSING, CLK_BEFORE_READY, GATE_PHASE, CLK_FOLLOWS, SHORT_PULSE,
        CLEAR_CLOCK_HIGH, CLEAR_CLOCK_LOW, LOW_IN_RESET, WAKE_AGAIN, VREF_AT_READY,
        CHECKS
    } check_t;

    string names [CHECKS] = '{
        "ready_count", "ready_missing", "clk_before_ready", "gate_phase", "clk_follows", "short_pulse",
        "clear_clock_high", "clear_clock_low", "low_in_reset", "wake_again", "vref_at_ready"
    };
    int failures [CHECKS];

    function automatic void fail(input check_t check, input string detail);
        if (failures[check] == 0)
            $display("FAIL %s at %0.3f us: %s", names[check], $realtime / 1e3, detail);
        failures[check]++;
    endfunction

    // ---- ring period ------------------------------------------------------------------

    real last_rise   = -1.0;
    real period      = 0.0;
    real high_width  = 0.0;
    int  ring_rises  = 0;

    always @(posedge clk_ring) begin
        if (last_rise >= 0.0)
            period = $realtime - last_rise;
        last_rise = $realtime;
        ring_rises++;
    end

    always @(negedge clk_ring)
        if (last_rise >= 0.0)
            high_width = $realtime - last_rise;

    // ---- ready after the counted cycles -------------------------------------------------
    // The synchroniser takes two rising edges of clk_ring and the counter COUNT
    // more, so ready rises on rise COUNT + 2 after run_l is released.

    int  rises_at_release = 0;
    int  wakes_seen       = 0;
    real t_enable [WAKES];
    real t_ready [WAKES];
    real vref_ready [WAKES];

    always @(posedge run_l)
        rises_at_release = ring_rises;

    always @(posedge ready) begin
        if (ring_rises - rises_at_release != count + 2)
            fail(READY_COUNT, $sformatf("ready on rise %0d after release, not %0d",
                                        ring_rises - rises_at_release, count + 2));
        if (wakes_seen < WAKES) begin
            t_ready[wakes_seen]    = $realtime;
            vref_ready[wakes_seen] = vref;
        end
        wakes_seen++;
    end

    // ---- clock gate ----------------------------------------------------------------------
    // After ready the gate opens on the next low phase, and from then on clk must
    // equal clk_ring just after each of its edges.

    bit  following = 1'b0;
    real clk_rise  = 0.0;

    always @(posedge clk)
        if (!ready)
            fail(CLK_BEFORE_READY, "clk rose with ready low");

    always @(posedge clk_l)
        if (!ready_l)
            fail(CLK_BEFORE_READY, "clk_gated rose with the sequencer's ready low");

    always @(negedge clk_ring)
        following <= ready && run_h;

    always @(negedge run_h)
        following = 1'b0;

    always @(clk_ring) begin
        #(SETTLE_NS);
        if (following && run_h && clk !== clk_ring)
            fail(CLK_FOLLOWS, $sformatf("clk %b against clk_ring %b", clk, clk_ring));
    end

    // The gate must open in the low phase after ready, so the first clk rise
    // comes a whole ring period after ready's.
    real t_ready_latest = -1.0;

    always @(posedge ready)
        t_ready_latest = $realtime;

    always @(posedge clk) begin
        clk_rise = $realtime;
        if ($realtime - t_ready_latest < period / 2.0)
            fail(GATE_PHASE, "clk rose in the clock-high phase that set ready");
    end

    // A pulse cut short by the enable falling is the power-down, not a glitch.
    always @(negedge clk)
        if (run_h && $realtime - clk_rise < SHORT_RATIO * high_width)
            fail(SHORT_PULSE, $sformatf("clk high for %0.3f us, clk_ring for %0.3f us",
                                        ($realtime - clk_rise) / 1e3, high_width / 1e3));

    // ---- outputs held low in reset -------------------------------------------------------

    always @(posedge ready_l or posedge clk_l or posedge ready or posedge clk)
        if (run_l === 1'b0)
            fail(LOW_IN_RESET, "an output rose with run_l low");

    // ---- stimulus ------------------------------------------------------------------------

    task automatic wake(input int index);
        real limit;

        // The first wake-up has no period yet, so the bound is a ring slower
        // than the specification allows.
        en = 1'b1;
        t_enable[index] = $realtime;
        @(posedge run_l);
        limit = (count + 6) * (period > SLOWEST_NS ? period : SLOWEST_NS);
        fork
            wait (wakes_seen > index);
            #(limit);
        join_any
        disable fork;
        if (wakes_seen <= index)
            fail(index == 0 ? READY_MISSING : WAKE_AGAIN,
                 $sformatf("wake-up %0d: no ready within %0d ring periods", index + 1, count + 6));
    endtask

    // run_l falls one shifter delay after en, a quarter period into the phase.
    task automatic power_down(input bit clock_high);
        check_t check;

        check = clock_high ? CLEAR_CLOCK_HIGH : CLEAR_CLOCK_LOW;
        if (clock_high)
            @(posedge clk_ring);
        else
            @(negedge clk_ring);
        #(period / 4.0);
        if (clk_ring !== clock_high)
            fail(check, "the ring was not in the phase asked for");
        en = 1'b0;
        @(negedge run_l);
        #(period);
        if (ready_l !== 1'b0 || clk_l !== 1'b0 || ready !== 1'b0 || clk !== 1'b0)
            fail(check, $sformatf("one ring period after run_l fell: ready %b clk %b, sequencer %b %b",
                                  ready, clk, ready_l, clk_l));
    endtask

    real vref_final;

    initial begin
        #1.0;
        count = dut.u_sequencer.COUNT;
        VDDH  = dut.vddh_ref;
        VDDL  = dut.vddl_ref;
        #(10e3);

        wake(0);
        #(ON_NS);
        vref_final = vref;
        power_down(1'b1);

        #(OFF_NS);
        wake(1);
        repeat (10) @(posedge clk_ring);
        power_down(1'b0);

        #(OFF_NS);
        wake(2);
        repeat (10) @(posedge clk_ring);
        #(period / 2.0);

        // ---- vref at each ready
        for (int i = 0; i < WAKES && i < wakes_seen; i++)
            if (vref_ready[i] < (1.0 - VREF_BAND) * vref_final || vref_ready[i] > (1.0 + VREF_BAND) * vref_final)
                fail(VREF_AT_READY, $sformatf("wake-up %0d: vref %0.4f V at ready, final %0.4f V",
                                              i + 1, vref_ready[i], vref_final));

        report();
    end

    // ---- figures ---------------------------------------------------------------------------

    task automatic report();
        int total;

        total = 0;
        for (int i = 0; i < CHECKS; i++)
            total += failures[i];
        if (period <= 0.0 || wakes_seen == 0)
            $fatal(1, "sequencer_tb: the ring or the sequencer never ran");
        $display("sequencer_tb: COUNT %0d, ring period %0.3f us (%0.2f kHz), %0d wake-ups, vref final %0.4f V",
                 count, period / 1e3, 1e6 / period, wakes_seen, vref_final);
        for (int i = 0; i < wakes_seen && i < WAKES; i++)
            $display("sequencer_tb: wake-up %0d, ready %0.2f us after en, vref %0.4f V",
                     i + 1, (t_ready[i] - t_enable[i]) / 1e3, vref_ready[i]);
        $display("result failures %0d", total);
        $finish;
    endtask

endmodule
