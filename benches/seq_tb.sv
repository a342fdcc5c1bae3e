`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD_NS      = 31.25;
    localparam int  SYNC_CYCLES    = 2;
    localparam int  LO_CYCLES      = 2;
    localparam int  READY_CYCLES   = 10;
    localparam int  RELEASE_CYCLES = 13;
    localparam real SETTLE_NS      = 250.0;
    localparam real SETTLED        = 0.02;
    localparam int  HOLD_CYCLES    = 8;
    localparam int  RELEASE_PHASES = 23;
    localparam int  CUTS           = 6;
    localparam int  STOP_CYCLES    = 12;
    localparam int  PULSES         = 6;

    // Edges land on whole picoseconds, so two edge times are taken as equal
    // within half a picosecond.
    localparam real EDGE_NS = 0.0005;

    // tone and settled values
    localparam real PI         = 3.14159265358979;
    localparam real TONE_MHZ   = 10.0;
    localparam real TONE_V     = 0.01;
    localparam real SAMPLE_NS  = 0.25;
    localparam int  WINDOW     = 400;
    localparam real FINAL_NS   = 2000.0;
    localparam real WATCHDOG_NS = 200000.0;

    // An unbiased core would meet the 2% check at zero volts, so the final
    // common mode has a floor.
    localparam real MIN_VCM_V = 0.1;

    // where a wake-up is cut by PD
    localparam int IN_SYNCHRONISER = 0;
    localparam int BEFORE_LO       = 1;
    localparam int BEFORE_READY    = 2;
    localparam int AFTER_READY     = 3;

    logic clk = 1'b0;
    logic pd;
    logic en_bias, en_lo, ready;
    real  rf = 0.0;
    real  bb_p, bb_n;

    bit clock_held;

    always #(PERIOD_NS / 2.0) if (!clock_held) clk = ~clk;

    gibmix_seq dut (
        .clk     (clk),
        .pd      (pd),
        .en_bias (en_bias),
        .en_lo   (en_lo),
        .ready   (ready)
    );

    gibmix_model #(.SETTLE_NS(SETTLE_NS)) model (
        .en_bias (en_bias),
        .en_lo   (en_lo),
        .rf      (rf),
        .bb_p    (bb_p),
        .bb_n    (bb_n)
    );

    int checks;
    int failures;
    int planned;
    bit reported;

    function automatic void check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Icarus gets $isunknown of a concatenation wrong, so a reduction is used.
    function automatic bit unknown(input logic [2:0] value);
        return ^value === 1'bx;
    endfunction

    // gated clock edges, counted from the release and in power-down
    int gclk_in_run;
    int gclk_in_pd;
    int clk_in_pd;

    always @(posedge dut.gclk) begin
        if (pd === 1'b0) gclk_in_run++;
        else gclk_in_pd++;
    end
    always @(posedge clk) if (pd === 1'b1) clk_in_pd++;

    // The latch gate must pass whole clock pulses only, so the gated clock may
    // move only when CLK does. CLK rises at half periods and falls at whole ones.
    int  stray_edges;
    real clock_phase_ns;

    always @(dut.gclk) begin
        clock_phase_ns = $realtime - PERIOD_NS * $floor($realtime / PERIOD_NS);
        if (dut.gclk === 1'b1 ? magnitude(clock_phase_ns - PERIOD_NS / 2.0) > EDGE_NS
                              : magnitude(clock_phase_ns) > EDGE_NS && magnitude(clock_phase_ns - PERIOD_NS) > EDGE_NS)
            stray_edges++;
    end

    // output edges
    real bias_rise_ns, lo_rise_ns, ready_rise_ns;
    real bias_fall_ns, lo_fall_ns, ready_fall_ns;
    int  bias_rises, lo_rises, ready_rises;
    int  bias_edge, lo_edge, ready_edge;
    int  rises_in_pd;
    int  drops;
    int  unknowns;

    always @(posedge en_bias) begin
        if (pd === 1'b0) bias_rises++;
        else rises_in_pd++;
        bias_rise_ns = $realtime;
        bias_edge = gclk_in_run;
    end

    always @(posedge en_lo) begin
        if (pd === 1'b0) lo_rises++;
        else rises_in_pd++;
        lo_rise_ns = $realtime;
        lo_edge = gclk_in_run;
    end

    always @(posedge ready) begin
        if (pd === 1'b0) ready_rises++;
        else rises_in_pd++;
        ready_rise_ns = $realtime;
        ready_edge = gclk_in_run;
    end

    always @(negedge en_bias) begin
        if (pd === 1'b0) drops++;
        bias_fall_ns = $realtime;
    end

    always @(negedge en_lo) begin
        if (pd === 1'b0) drops++;
        lo_fall_ns = $realtime;
    end

    always @(negedge ready) begin
        if (pd === 1'b0) drops++;
        ready_fall_ns = $realtime;
    end

    always @(negedge clk)
        if (unknown({en_bias, en_lo, ready})) unknowns++;

    // tone drive and baseband record
    real differential [WINDOW];
    real sample_ns [WINDOW];
    int  next_sample;

    initial begin
        #(SAMPLE_NS / 2.0);
        forever begin
            rf = TONE_V * $cos(2.0 * PI * TONE_MHZ * 1.0e-3 * $realtime);
            differential[next_sample] = bb_p - bb_n;
            sample_ns[next_sample] = $realtime;
            next_sample = (next_sample + 1) % WINDOW;
            #(SAMPLE_NS);
        end
    end

    // The window holds one tone period, so the correlation rejects the offset
    // and gives the mean amplitude at the middle of the window.
    function automatic real tone_amplitude();
        real in_phase = 0.0;
        real quadrature = 0.0;
        real angle;
        for (int k = 0; k < WINDOW; k++) begin
            angle = 2.0 * PI * TONE_MHZ * 1.0e-3 * sample_ns[k];
            in_phase += differential[k] * $cos(angle);
            quadrature += differential[k] * $sin(angle);
        end
        return 2.0 / WINDOW * $sqrt(in_phase * in_phase + quadrature * quadrature);
    endfunction

    // wait for one rising edge, at most a number of clock periods
    localparam int GATED_CLOCK = 0;
    localparam int BIAS_ON     = 1;
    localparam int LO_ON       = 2;
    localparam int READY_ON    = 3;

    bit seen;

    task automatic await(input int which, input int cycles);
        seen = 1'b0;
        fork
            begin
                case (which)
                    GATED_CLOCK: @(posedge dut.gclk);
                    BIAS_ON:     @(posedge en_bias);
                    LO_ON:       @(posedge en_lo);
                    default:     @(posedge ready);
                endcase
                seen = 1'b1;
            end
            #(cycles * PERIOD_NS);
        join_any
        disable fork;
    endtask

    function automatic int planned_checks(input int stop);
        case (stop)
            IN_SYNCHRONISER: return 15;
            BEFORE_LO:       return 17;
            BEFORE_READY:    return 18;
            default:         return 25;
        endcase
    endfunction

    function automatic real release_offset(input int phase);
        case (phase)
            0:       return 0.001;
            16:      return 0.002;
            17:      return 0.005;
            18:      return PERIOD_NS / 2.0 - 0.001;
            19:      return PERIOD_NS / 2.0 + 0.001;
            20:      return PERIOD_NS - 0.005;
            21:      return PERIOD_NS - 0.002;
            22:      return PERIOD_NS - 0.001;
            default: return phase * PERIOD_NS / 16.0;
        endcase
    endfunction

    function automatic real assert_offset(input int phase);
        case (phase % 6)
            0:       return PERIOD_NS / 4.0;
            1:       return PERIOD_NS * 3.0 / 4.0;
            2:       return 0.001;
            3:       return PERIOD_NS / 2.0 + 0.001;
            4:       return PERIOD_NS - 0.001;
            default: return PERIOD_NS / 2.0 - 0.001;
        endcase
    endfunction

    // short PD pulses, each at an offset from a CLK rise
    function automatic real pulse_offset(input int pulse);
        case (pulse)
            0:       return PERIOD_NS / 8.0;
            1:       return PERIOD_NS * 5.0 / 8.0;
            2:       return PERIOD_NS / 4.0;
            3:       return PERIOD_NS * 3.0 / 4.0;
            4:       return PERIOD_NS - 0.001;
            default: return PERIOD_NS / 2.0 - 0.001;
        endcase
    endfunction

    function automatic real pulse_width(input int pulse);
        case (pulse)
            0, 1:    return PERIOD_NS / 4.0;
            2, 3:    return PERIOD_NS / 2.0;
            default: return 0.002;
        endcase
    endfunction

    task automatic power_down_checks();
        check(gclk_in_pd == 0, $sformatf("%0d gated clock edges while PD was high", gclk_in_pd));
        check(clk_in_pd >= HOLD_CYCLES,
              $sformatf("only %0d clock edges while PD was high, so the gated clock went untested", clk_in_pd));
        check(stray_edges == 0, $sformatf("%0d gated clock edges away from a CLK edge", stray_edges));
        stray_edges = 0;
    endtask

    task automatic settling_checks();
        real vcm_ready, vcm_final, tone_ready, tone_final;

        vcm_ready = (bb_p + bb_n) / 2.0;
        #(WINDOW * SAMPLE_NS / 2.0);
        tone_ready = tone_amplitude();

        #(bias_rise_ns + FINAL_NS - $realtime);
        vcm_final = (bb_p + bb_n) / 2.0;
        #(WINDOW * SAMPLE_NS / 2.0);
        tone_final = tone_amplitude();

        check(vcm_final > MIN_VCM_V,
              $sformatf("output common mode %0.4f V %0.0f ns after EN_BIAS, so the core is not biased", vcm_final, FINAL_NS));
        check(magnitude(vcm_ready - vcm_final) <= SETTLED * vcm_final,
              $sformatf("output common mode %0.4f V at READY, more than 2%% from its final %0.4f V", vcm_ready, vcm_final));
        check(tone_final >= TONE_V,
              $sformatf("baseband tone %0.2f mV at the end of the wake-up, below the %0.2f mV RF tone", tone_final * 1.0e3, TONE_V * 1.0e3));
        check(tone_ready >= (1.0 - SETTLED) * tone_final,
              $sformatf("baseband tone %0.2f mV at READY, more than 2%% below its final %0.2f mV", tone_ready * 1.0e3, tone_final * 1.0e3));
    endtask

    task automatic sequence_checks(input int stop, input real release_ns);
        int bias_expected, lo_expected, ready_expected;
        bit timed;
        real after_bias_ns, after_release_ns;
        string what, untimed;

        bias_expected = stop >= BEFORE_LO ? 1 : 0;
        lo_expected = stop >= BEFORE_READY ? 1 : 0;
        ready_expected = stop >= AFTER_READY ? 1 : 0;

        // rises before PD
        check(bias_rises == bias_expected, $sformatf("EN_BIAS rose %0d times, expected %0d", bias_rises, bias_expected));
        check(lo_rises == lo_expected, $sformatf("EN_LO rose %0d times, expected %0d", lo_rises, lo_expected));
        check(ready_rises == ready_expected, $sformatf("READY rose %0d times, expected %0d", ready_rises, ready_expected));

        // order and spacing
        if (stop >= BEFORE_LO) begin
            check(bias_rises == 1 && bias_rise_ns > release_ns && (lo_rises == 0 || lo_rise_ns > bias_rise_ns)
                  && (ready_rises == 0 || ready_rise_ns > bias_rise_ns),
                  "EN_BIAS did not rise first after the release");
            check(bias_rises == 1 && bias_edge == SYNC_CYCLES + 1,
                  $sformatf("EN_BIAS on gated clock edge %0d after the release, expected %0d", bias_edge, SYNC_CYCLES + 1));
        end
        if (stop >= BEFORE_READY) begin
            timed = bias_rises == 1 && lo_rises == 1;
            what = "EN_LO not timed, as it or EN_BIAS did not rise once";
            if (timed)
                what = $sformatf("EN_LO %0.3f ns after EN_BIAS, expected %0.3f ns", lo_rise_ns - bias_rise_ns, LO_CYCLES * PERIOD_NS);
            check(timed && magnitude(lo_rise_ns - bias_rise_ns - LO_CYCLES * PERIOD_NS) < EDGE_NS, what);
        end
        if (stop >= AFTER_READY) begin
            timed = bias_rises == 1 && ready_rises == 1;
            after_bias_ns = ready_rise_ns - bias_rise_ns;
            after_release_ns = ready_rise_ns - release_ns;
            untimed = "READY not timed, as it or EN_BIAS did not rise once";

            what = untimed;
            if (timed) what = $sformatf("READY %0.3f ns after EN_BIAS, expected %0.3f ns", after_bias_ns, READY_CYCLES * PERIOD_NS);
            check(timed && magnitude(after_bias_ns - READY_CYCLES * PERIOD_NS) < EDGE_NS, what);

            what = untimed;
            if (timed) what = $sformatf("READY %0.3f ns after EN_BIAS, before the %0.1f ns settling limit", after_bias_ns, SETTLE_NS);
            check(timed && after_bias_ns >= SETTLE_NS, what);

            what = untimed;
            if (timed) what = $sformatf("READY %0.3f ns after the release, later than %0d cycles", after_release_ns, RELEASE_CYCLES);
            check(timed && after_release_ns <= RELEASE_CYCLES * PERIOD_NS + EDGE_NS, what);
        end

        check(drops == 0, $sformatf("%0d output falls while PD was low", drops));
        check(unknowns == 0, $sformatf("%0d clock periods with an unknown output", unknowns));
    endtask

    int full_wakes;
    int cut_wakes;
    int clock_stops;
    int short_pulses;

    task automatic hold_power_down(input real release_ns);
        repeat (HOLD_CYCLES) @(posedge clk);
        @(posedge clk);
        #(release_ns);
        power_down_checks();
        check(rises_in_pd == 0, $sformatf("%0d output rises while PD was high", rises_in_pd));
        check({en_bias, en_lo, ready} === 3'b000,
              $sformatf("EN_BIAS %b EN_LO %b READY %b while PD was high", en_bias, en_lo, ready));
    endtask

    task automatic run_to(input int stop, input real assert_ns);
        real released_at;

        // release
        bias_rises = 0;
        lo_rises = 0;
        ready_rises = 0;
        drops = 0;
        unknowns = 0;
        gclk_in_run = 0;
        pd = 1'b0;
        released_at = $realtime;

        // run to the cut
        case (stop)
            IN_SYNCHRONISER: begin
                await(GATED_CLOCK, 2);
                check(seen, "no gated clock edge within 2 cycles of the release");
                #(assert_ns);
                check({en_bias, en_lo, ready} === 3'b000,
                      $sformatf("EN_BIAS %b EN_LO %b READY %b one gated clock edge after the release", en_bias, en_lo, ready));
            end
            BEFORE_LO: begin
                await(BIAS_ON, RELEASE_CYCLES - READY_CYCLES + 1);
                check(seen, "EN_BIAS did not rise");
                @(posedge clk);
                #(assert_ns);
                check({en_bias, en_lo, ready} === 3'b100,
                      $sformatf("EN_BIAS %b EN_LO %b READY %b one cycle after EN_BIAS", en_bias, en_lo, ready));
            end
            BEFORE_READY: begin
                await(LO_ON, RELEASE_CYCLES - READY_CYCLES + LO_CYCLES + 1);
                check(seen, "EN_LO did not rise");
                repeat (3) @(posedge clk);
                #(assert_ns);
                check({en_bias, en_lo, ready} === 3'b110,
                      $sformatf("EN_BIAS %b EN_LO %b READY %b three cycles after EN_LO", en_bias, en_lo, ready));
            end
            default: begin
                await(READY_ON, RELEASE_CYCLES + 1);
                check(seen, "READY did not rise");
                if (seen) settling_checks();
                @(posedge clk);
                #(assert_ns);
                check({en_bias, en_lo, ready} === 3'b111,
                      $sformatf("EN_BIAS %b EN_LO %b READY %b after the wake-up", en_bias, en_lo, ready));
            end
        endcase
        sequence_checks(stop, released_at);
    endtask

    // The outputs must fall at the PD edge itself, because the gated clock
    // stops with PD and a synchronous clear would never come.
    task automatic fall_checks(input logic [2:0] was_high, input real asserted_at, input string when);
        check(en_bias === 1'b0 && (!was_high[2] || magnitude(bias_fall_ns - asserted_at) < EDGE_NS),
              $sformatf("EN_BIAS %b %s, last fall at %0.3f ns", en_bias, when, bias_fall_ns));
        check(en_lo === 1'b0 && (!was_high[1] || magnitude(lo_fall_ns - asserted_at) < EDGE_NS),
              $sformatf("EN_LO %b %s, last fall at %0.3f ns", en_lo, when, lo_fall_ns));
        check(ready === 1'b0 && (!was_high[0] || magnitude(ready_fall_ns - asserted_at) < EDGE_NS),
              $sformatf("READY %b %s, last fall at %0.3f ns", ready, when, ready_fall_ns));
    endtask

    task automatic power_down();
        logic [2:0] was_high;
        real asserted_at;

        was_high = {en_bias, en_lo, ready};
        pd = 1'b1;
        asserted_at = $realtime;
        gclk_in_pd = 0;
        clk_in_pd = 0;
        rises_in_pd = 0;
        #1.0;
        fall_checks(was_high, asserted_at, "1 ns after PD");
    endtask

    task automatic wake(input real release_ns, input int stop, input real assert_ns);
        hold_power_down(release_ns);
        run_to(stop, assert_ns);
        power_down();
        if (stop == AFTER_READY) full_wakes++;
        else cut_wakes++;
    endtask

    // CLK is held for whole periods, so that its edges keep their phase.
    task automatic stop_clock(input logic level, input string when);
        logic [2:0] held;
        int edges, events;
        string what;

        if (level) @(posedge clk);
        else @(negedge clk);
        #(PERIOD_NS / 4.0);
        held = {en_bias, en_lo, ready};
        edges = gclk_in_run;
        events = bias_rises + lo_rises + ready_rises + drops;
        clock_held = 1'b1;
        #(STOP_CYCLES * PERIOD_NS);

        what = $sformatf("with CLK stopped %s %s", level ? "high" : "low", when);
        check(clk === level && gclk_in_run == edges,
              $sformatf("CLK %b and %0d gated clock edges %s", clk, gclk_in_run - edges, what));
        check({en_bias, en_lo, ready} === held && bias_rises + lo_rises + ready_rises + drops == events,
              $sformatf("EN_BIAS %b EN_LO %b READY %b and %0d output edges %s, from %b%b%b", en_bias, en_lo, ready,
                        bias_rises + lo_rises + ready_rises + drops - events, what, held[2], held[1], held[0]));
        clock_held = 1'b0;
    endtask

    // A wake-up with the clock stopped before READY, then again after it.
    task automatic stopped_wake(input int stop, input logic level);
        hold_power_down(PERIOD_NS / 4.0);
        run_to(stop, PERIOD_NS / 4.0);
        stop_clock(level, stop == BEFORE_LO ? "between EN_BIAS and EN_LO" : "between EN_LO and READY");

        // the rest of the sequence, counted in gated clock edges
        await(READY_ON, READY_CYCLES + 1);
        check(seen, "READY did not rise after the clock came back");
        if (seen) settling_checks();
        check(bias_rises == 1 && lo_rises == 1 && ready_rises == 1,
              $sformatf("EN_BIAS, EN_LO and READY rose %0d, %0d and %0d times across a clock stop",
                        bias_rises, lo_rises, ready_rises));
        check(lo_edge - bias_edge == LO_CYCLES,
              $sformatf("EN_LO %0d gated clock edges after EN_BIAS across a clock stop, expected %0d",
                        lo_edge - bias_edge, LO_CYCLES));
        check(ready_edge - bias_edge == READY_CYCLES,
              $sformatf("READY %0d gated clock edges after EN_BIAS across a clock stop, expected %0d",
                        ready_edge - bias_edge, READY_CYCLES));
        check(drops == 0, $sformatf("%0d output falls while PD was low", drops));
        check(unknowns == 0, $sformatf("%0d clock periods with an unknown output", unknowns));

        stop_clock(~level, "after the wake-up");
        repeat (HOLD_CYCLES) @(posedge clk);
        #(PERIOD_NS / 4.0);
        check({en_bias, en_lo, ready} === 3'b111 && drops == 0 && unknowns == 0,
              $sformatf("EN_BIAS %b EN_LO %b READY %b, %0d falls and %0d unknown periods after the clock came back",
                        en_bias, en_lo, ready, drops, unknowns));
        power_down();
        clock_stops++;
    endtask

    // A PD pulse shorter than a cycle at an offset from a CLK rise, in a
    // wake-up or after it, must clear every output at once and be followed by
    // a whole new sequence.
    task automatic short_pulse(input int stop, input real offset_ns, input real width_ns);
        logic [2:0] was_high;
        real asserted_at;

        hold_power_down(PERIOD_NS / 4.0);
        run_to(stop, offset_ns);

        was_high = {en_bias, en_lo, ready};
        pd = 1'b1;
        asserted_at = $realtime;
        gclk_in_pd = 0;
        rises_in_pd = 0;
        #(width_ns);
        fall_checks(was_high, asserted_at, $sformatf("at the end of a %0.3f ns PD pulse", width_ns));
        check(gclk_in_pd == 0 && rises_in_pd == 0,
              $sformatf("%0d gated clock edges and %0d output rises in a %0.3f ns PD pulse",
                        gclk_in_pd, rises_in_pd, width_ns));

        run_to(AFTER_READY, PERIOD_NS / 4.0);
        power_down();
        short_pulses++;
    endtask

    task automatic report();
        if (reported) return;
        reported = 1'b1;
        $display("%0d checks, %0d full wake-ups, %0d cut by PD, %0d with clock stops, %0d cut by a short PD pulse",
                 checks, full_wakes, cut_wakes, clock_stops, short_pulses);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // stimulus
    initial begin
        pd = 1'b1;

        // Each cut wake-up is followed by a full one at the same release phase.
        for (int phase = 0; phase < RELEASE_PHASES; phase++) begin
            if (phase < CUTS) begin
                wake(release_offset(phase), phase % 3, phase < 3 ? PERIOD_NS / 4.0 : PERIOD_NS - 0.001);
                planned += planned_checks(phase % 3);
            end
            wake(release_offset(phase), AFTER_READY, assert_offset(phase));
            planned += planned_checks(AFTER_READY);
        end

        // clock stops
        stopped_wake(BEFORE_LO, 1'b0);
        stopped_wake(BEFORE_READY, 1'b1);
        planned += planned_checks(BEFORE_LO) + planned_checks(BEFORE_READY) + 2 * 15;

        // PD pulses shorter than a cycle, in a wake-up and after it
        for (int pulse = 0; pulse < PULSES; pulse++) begin
            short_pulse(pulse % 3, pulse_offset(pulse), pulse_width(pulse));
            short_pulse(AFTER_READY, pulse_offset(pulse), pulse_width(pulse));
            planned += planned_checks(pulse % 3) + planned_checks(AFTER_READY) + 2 * 21;
        end

        repeat (HOLD_CYCLES) @(posedge clk);
        power_down_checks();
        planned += 3;

        check(full_wakes == RELEASE_PHASES, $sformatf("%0d full wake-ups run, expected %0d", full_wakes, RELEASE_PHASES));
        check(cut_wakes == CUTS, $sformatf("%0d cut wake-ups run, expected %0d", cut_wakes, CUTS));
        check(clock_stops == 2, $sformatf("%0d wake-ups with clock stops run, expected 2", clock_stops));
        check(short_pulses == 2 * PULSES, $sformatf("%0d short PD pulses run, expected %0d", short_pulses, 2 * PULSES));
        check(checks >= planned, $sformatf("%0d checks made, expected %0d", checks, planned));
        report();
    end

    initial begin
        #(WATCHDOG_NS);
        check(1'b0, "the bench ran out of time");
        report();
    end

    final
        if (!reported) $display("FAIL: the simulation ended before the bench finished, so no figure is given");

endmodule
