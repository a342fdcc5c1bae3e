`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD_NS   = 31.25;
    localparam int  STARTS      = 3;
    localparam int  CASES       = 2 * STARTS;
    localparam int  HOLD_CYCLES = 8;
    localparam int  WAKE_CYCLES = 16;
    localparam real LATE_NS     = 100.0;

    // The flip-flop models of the routed netlist switch one unit delay after
    // their clock or clear, so there the outputs are sampled after it.
`ifdef GATE_LEVEL
    localparam real SAMPLE_NS = 2.0;
`else
    localparam real SAMPLE_NS = 0.001;
`endif

    // one sample right after reset, then one at each clock edge
    localparam int MIN_SAMPLES = 2 * (HOLD_CYCLES + WAKE_CYCLES);

    // how a case starts, first with CLK low, then again with CLK high
    localparam int STILL   = 0;
    localparam int RUNNING = 1;
    localparam int LATE    = 2;

    localparam logic [CASES-1:0] CLOCK_HIGH = {{STARTS{1'b1}}, {STARTS{1'b0}}};

    logic [CASES-1:0] clk = CLOCK_HIGH;
    logic [CASES-1:0] pd;
    logic [CASES-1:0] en_bias, en_lo, ready;
    bit   [CASES-1:0] armed = '0;
    bit   [CASES-1:0] done = '0;
    bit   [CASES-1:0] awake = '0;
    int   samples [CASES];
    int   unknown_outputs;

    function automatic string case_name(input int index);
        string level;
        level = CLOCK_HIGH[index] ? "high" : "low";
        case (index % STARTS)
            STILL:   return {"clock still at reset, CLK ", level};
            RUNNING: return {"clock running from time zero, CLK ", level, " at zero"};
            default: return {"PD driven after clock edges, CLK ", level, " at zero"};
        endcase
    endfunction

    function automatic void sample(input int index);
        logic [2:0] outputs;
        outputs = {en_bias[index], en_lo[index], ready[index]};
        samples[index]++;
        for (int bit_index = 0; bit_index < 3; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_outputs++;
        if (^outputs === 1'bx)
            $display("FAIL at %0.3f ns: %s, EN_BIAS %b EN_LO %b READY %b", $realtime, case_name(index),
                     outputs[2], outputs[1], outputs[0]);
    endfunction

    for (genvar index = 0; index < CASES; index++) begin : cases
        gibmix_seq dut (
            .clk     (clk[index]),
            .pd      (pd[index]),
            .en_bias (en_bias[index]),
            .en_lo   (en_lo[index]),
            .ready   (ready[index])
        );

        initial begin
            if (index % STARTS == STILL) #(HOLD_CYCLES * PERIOD_NS);
            forever #(PERIOD_NS / 2.0) clk[index] = ~clk[index];
        end

        always @(clk[index])
            if (armed[index]) begin
                #(SAMPLE_NS);
                sample(index);
            end

        // PD steps from X to 1 in an initial block, as a pin does at power-up.
        // The clear in the RTL is edge-triggered and would never see a PD that
        // starts at 1 through a declaration.
        initial begin
            if (index % STARTS == LATE) #(LATE_NS);
            pd[index] = 1'b1;
            #(SAMPLE_NS);
            sample(index);

            if (index % STARTS == STILL)
                repeat (2 * HOLD_CYCLES - 1) begin
                    #(PERIOD_NS / 2.0);
                    sample(index);
                end

            armed[index] = 1'b1;
            repeat (HOLD_CYCLES) @(posedge clk[index]);
            #(PERIOD_NS / 4.0);
            pd[index] = 1'b0;
            repeat (WAKE_CYCLES) @(posedge clk[index]);
            #(PERIOD_NS / 4.0);
            armed[index] = 1'b0;
            awake[index] = {en_bias[index], en_lo[index], ready[index]} === 3'b111;
            done[index] = 1'b1;
        end
    end

    initial begin
        fork
            wait (&done);
            #(100 * PERIOD_NS);
        join_any
        disable fork;

        if (!(&done)) begin
            $display("FAIL: a case did not finish its wake-up, so no figure is given");
            $finish;
        end

        for (int index = 0; index < CASES; index++)
            if (!awake[index]) begin
                $display("FAIL: %s did not end its wake-up with all three outputs high, so no figure is given",
                         case_name(index));
                $finish;
            end

        for (int index = 0; index < CASES; index++)
            if (samples[index] < MIN_SAMPLES) begin
                $display("FAIL: %s took %0d samples, expected at least %0d, so no figure is given",
                         case_name(index), samples[index], MIN_SAMPLES);
                $finish;
            end
        for (int index = 0; index < CASES; index++)
            $display("%s: %0d samples of three outputs", case_name(index), samples[index]);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
