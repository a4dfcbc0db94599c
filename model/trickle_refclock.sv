// ----------------------------------------------------------------------------
// trickle_refclock.sv   Real-number model of the macro
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trickle_refclock (
    input  real  VDDH,
    input  real  VDDL,
    input  real  VSS,
    input  logic en,
    output real  vref,
    output logic clk,
    output logic ready
);

    // ---- parameters ------------------------------------------------------------
    // Read at time zero from +params=FILE, one "name value" a line in SI units,
    // with # comments, also after a value. Every name must be there exactly
    // once. The model runs at +temp=C (Celsius), or at temp_ref without it.
    //
    //   name          unit   meaning
    //   vddh_ref      V      VDDH of the block runs
    //   vddl_ref      V      VDDL of the block runs
    //   temp_ref      C      temperature of the block runs
    //   i_s           A      starving current I_S, settled
    //   i_s_per_i_p   1      mirror ratio from the core's unit current I_P to I_S
    //   i_temp_exp    1      I_P and I_S follow absolute temperature to this power
    //   i_line        1/V    relative change of I_P and I_S per volt of VDDH
    //   vref_final    V      settled vref
    //   vref_tc1      V/K    vref against temperature, linear term
    //   vref_tc2      V/K2   vref against temperature, square term
    //   vref_line     V/V    vref against VDDH
    //   t_core_ok     s      en to core_ok
    //   t_ok_low      1/V    relative growth of en to core_ok per volt of VDDH below vddh_ref
    //   t_ok_high     1/V    relative growth of en to core_ok per volt of VDDH above vddh_ref
    //   vref_delay    s      en to the start of vref's rise
    //   vref_tau      s      time constant of vref's rise
    //   pd_delay      s      en falling to the start of vref's pull to VSS
    //   pd_tau        s      time constant of that pull
    //   t_rise        s      stage delay, output rising, input to output at VDDL/2
    //   t_fall        s      stage delay, output falling
    //   t_rise_first  s      stage 1, which also drives the squarer, output rising
    //   t_fall_first  s      stage 1, output falling
    //   vddl_present  V      VDDL above which en_ctrl flags the logic rail

    localparam int NUMBER = 23;

    string names [NUMBER];
    real   values [NUMBER];

    real vddh_ref, vddl_ref, temp_ref;
    real i_s_ref, i_s_per_i_p, i_temp_exp, i_line;
    real vref_final, vref_tc1, vref_tc2, vref_line;
    real t_core_ok, t_ok_low, t_ok_high, vref_delay, vref_tau, pd_delay, pd_tau;
    real t_rise, t_fall, t_rise_first, t_fall_first;
    real vddl_present;
    real temp;

    function automatic int index_of(input string name);
        for (int i = 0; i < NUMBER; i++)
            if (names[i] == name)
                return i;
        return -1;
    endfunction

    task automatic read_parameters();
        string file, line, name, extra;
        real   value;
        int    fd, count, index, line_number;
        bit    seen [NUMBER];
        logic  [8*1024-1:0] buffer;

        // One element at a time, because Icarus 12 can't assign a whole array
        names[0]  = "vddh_ref";
        names[1]  = "vddl_ref";
        names[2]  = "temp_ref";
        names[3]  = "i_s";
        names[4]  = "i_s_per_i_p";
        names[5]  = "i_temp_exp";
        names[6]  = "i_line";
        names[7]  = "vref_final";
        names[8]  = "vref_tc1";
        names[9]  = "vref_tc2";
        names[10] = "vref_line";
        names[11] = "t_core_ok";
        names[12] = "t_ok_low";
        names[13] = "t_ok_high";
        names[14] = "vref_delay";
        names[15] = "vref_tau";
        names[16] = "pd_delay";
        names[17] = "pd_tau";
        names[18] = "t_rise";
        names[19] = "t_fall";
        names[20] = "t_rise_first";
        names[21] = "t_fall_first";
        names[22] = "vddl_present";
        foreach (seen[i])
            seen[i] = 1'b0;

        if (!$value$plusargs("params=%s", file))
            $fatal(1, "trickle_refclock: no +params=FILE given");
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "trickle_refclock: can't open %s", file);

        // Each line goes through a 1 KiB vector, because Icarus 12's $fgets
        // takes no string. The lines of a parameter file are far shorter.
        line_number = 0;
        while ($fgets(buffer, fd) != 0) begin
            line = string'(buffer);
            line_number++;
            name = "";
            count = $sscanf(line, "%s %f %s", name, value, extra);

            // Blank and comment lines are passed over. Icarus 12 can't parse
            // continue, so the check is an if around the rest of the loop.
            if (count > 0 && name.len() != 0 && name.substr(0, 0) != "#") begin
                if (count == 3 && extra.substr(0, 0) != "#")
                    $fatal(1, "%s:%0d: %s after the value of %s", file, line_number, extra, name);
                if (count < 2 || value != value)
                    $fatal(1, "%s:%0d: not a name and a number: %s", file, line_number, line);
                index = index_of(name);
                if (index < 0)
                    $fatal(1, "%s:%0d: unknown parameter %s", file, line_number, name);
                if (seen[index])
                    $fatal(1, "%s:%0d: %s given twice", file, line_number, name);
                seen[index] = 1'b1;
                values[index] = value;
            end
        end
        $fclose(fd);

        foreach (seen[i])
            if (!seen[i])
                $fatal(1, "%s: parameter %s is missing", file, names[i]);

        vddh_ref     = values[index_of("vddh_ref")];
        vddl_ref     = values[index_of("vddl_ref")];
        temp_ref     = values[index_of("temp_ref")];
        i_s_ref      = values[index_of("i_s")];
        i_s_per_i_p  = values[index_of("i_s_per_i_p")];
        i_temp_exp   = values[index_of("i_temp_exp")];
        i_line       = values[index_of("i_line")];
        vref_final   = values[index_of("vref_final")];
        vref_tc1     = values[index_of("vref_tc1")];
        vref_tc2     = values[index_of("vref_tc2")];
        vref_line    = values[index_of("vref_line")];
        t_core_ok    = values[index_of("t_core_ok")];
        t_ok_low     = values[index_of("t_ok_low")];
        t_ok_high    = values[index_of("t_ok_high")];
        vref_delay   = values[index_of("vref_delay")];
        vref_tau     = values[index_of("vref_tau")];
        pd_delay     = values[index_of("pd_delay")];
        pd_tau       = values[index_of("pd_tau")];
        t_rise       = values[index_of("t_rise")];
        t_fall       = values[index_of("t_fall")];
        t_rise_first = values[index_of("t_rise_first")];
        t_fall_first = values[index_of("t_fall_first")];
        vddl_present = values[index_of("vddl_present")];

        if (i_s_ref <= 0.0 || i_s_per_i_p <= 0.0 || vref_final <= 0.0
                || t_core_ok <= 0.0 || vref_delay < 0.0 || vref_tau <= 0.0
                || pd_delay < 0.0 || pd_tau <= 0.0 || t_rise <= 0.0 || t_fall <= 0.0
                || t_rise_first <= 0.0 || t_fall_first <= 0.0 || vddl_present <= 0.0)
            $fatal(1, "%s: a current, voltage or time is not positive", file);

        if (!$value$plusargs("temp=%f", temp))
            temp = temp_ref;
    endtask

    // ---- core currents and reference -------------------------------------------
    // I_P is PTAT-like and I_S its mirror copy, both with a small line term.
    // The core's own start-up and settling are charged by I_P, so their times
    // scale as 1/I_P. The core_ok timer charges its capacitor to an inverter
    // that trips near VDDH/2, so its time also grows in proportion to VDDH.
    // vref holds at VSS until vref_delay after en, then settles exponentially
    // to its value at this temperature and VDDH.

    localparam real KELVIN  = 273.15;
    localparam real STEP_NS = 10.0;
    localparam real NS      = 1e9;

    // verilator lint_off UNUSEDSIGNAL
    real  i_p;  // probed by testbenches only
    // verilator lint_on UNUSEDSIGNAL
    real  i_s;
    real  vref_target;
    real  t_enable, t_disable;
    logic core_ok = 1'b0;
    logic vddl_ok;
    logic run_h, run_l;

    function automatic real current_scale();
        return ((temp + KELVIN) / (temp_ref + KELVIN)) ** i_temp_exp
               * (1.0 + i_line * (VDDH - VSS - vddh_ref));
    endfunction

    function automatic real settled_vref();
        real dt;
        dt = temp - temp_ref;
        return vref_final + vref_tc1 * dt + vref_tc2 * dt * dt
               + vref_line * (VDDH - VSS - vddh_ref);
    endfunction

    function automatic real max0(input real x);
        return x > 0.0 ? x : 0.0;
    endfunction

    // The timer follows the core's current, and beyond that the transistors'
    // core_ok moves with VDDH on each side of vddh_ref by its own slope.
    function automatic real core_ok_time(input real scale);
        real vddh;
        vddh = VDDH - VSS;
        return t_core_ok / scale * (1.0 + t_ok_low  * max0(vddh_ref - vddh)
                                        + t_ok_high * max0(vddh - vddh_ref));
    endfunction

    always @(posedge en) t_enable  <= $realtime;
    always @(negedge en) t_disable <= $realtime;

    initial begin
        real scale;

        read_parameters();
        vref      = VSS;
        t_enable  = 0.0;
        t_disable = 0.0;

        forever begin
            scale       = current_scale();
            vref_target = VSS + settled_vref();

            if (en === 1'b1) begin
                i_s     = i_s_ref * scale;
                i_p     = i_s / i_s_per_i_p;
                core_ok = $realtime - t_enable >= core_ok_time(scale) * NS;
                if ($realtime - t_enable >= vref_delay / scale * NS)
                    vref += (vref_target - vref) * (1.0 - $exp(-STEP_NS / (vref_tau / scale * NS)));
            end else begin
                i_s     = 0.0;
                i_p     = 0.0;
                core_ok = 1'b0;
                if ($realtime - t_disable >= pd_delay * NS)
                    vref += (VSS - vref) * (1.0 - $exp(-STEP_NS / (pd_tau * NS)));
            end

            #(STEP_NS);
        end
    end

    // ---- run path -------------------------------------------------------------
    // en_ctrl gives run_h once the core is ready and VDDL is present, and ls_down
    // takes it to the logic rail as run_l. The shifter's delay also gives the
    // sequencer's reset a falling edge after time zero, which it needs because
    // its flops reset on the edge.

    localparam real SHIFT_NS = 1.0;

    assign vddl_ok = (VDDL - VSS) > vddl_present;
    assign run_h   = en && core_ok && vddl_ok;
    assign #(SHIFT_NS) run_l = run_h;

    // ---- ring oscillator ------------------------------------------------------
    // Stage k inverts stage k-1 after its delay at the present I_S. Stage 1 also
    // drives the squarer, so it has its own delays. The squarer inverts stage 1.
    // While run_l is low stage 1 is held high against its input and the rest
    // follow, so on release stage 1 falls first, as in the transistor ring.

    localparam int STAGES = 5;

    logic node [1:STAGES];
    logic clk_ring;

    function automatic real stage_delay_ns(input int stage, input logic rising);
        real base;
        if (stage == 1)
            base = rising ? t_rise_first : t_fall_first;
        else
            base = rising ? t_rise : t_fall;
        return base / current_scale() * NS;
    endfunction

    for (genvar k = 1; k <= STAGES; k++) begin : g_stage
        localparam int PREVIOUS = (k == 1) ? STAGES : k - 1;

        real delay_ns;

        always begin
            if (run_l !== 1'b1) begin
                node[k] = (k % 2 == 1);
                @(posedge run_l);
            end else if (node[k] == node[PREVIOUS]) begin
                delay_ns = stage_delay_ns(k, !node[k]);
                fork
                    // verilator lint_off ZERODLY
                    #(delay_ns);  // a stage time, never zero
                    // verilator lint_on ZERODLY
                    @(negedge run_l);
                join_any
                disable fork;
                if (run_l === 1'b1)
                    node[k] = !node[PREVIOUS];
            end else
                @(node[PREVIOUS] or negedge run_l);
        end
    end

    assign clk_ring = !node[1];

    // The stage delays have no VDDL term, so a run away from vddl_ref says so.
    always @(posedge run_l)
        if ((VDDL - VSS) > 1.01 * vddl_ref || (VDDL - VSS) < 0.99 * vddl_ref)
            $warning("trickle_refclock: stage delays taken at VDDL %.3f V, run at %.3f V",
                     vddl_ref, VDDL - VSS);

    // ---- sequencer and up-shifters ----------------------------------------------
    // ls_up forces clk and ready low unless run_h.

    logic ready_l, clk_l;

    sequencer u_sequencer (
        .clk_ring,
        .run_l,
        .ready     (ready_l),
        .clk_gated (clk_l)
    );

    assign clk   = run_h && clk_l;
    assign ready = run_h && ready_l;

endmodule
