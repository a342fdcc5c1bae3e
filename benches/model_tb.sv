`timescale 1ns / 1ps

// one or two RF tones into the model, and its outputs written from START_NS
module model_tb #(
    parameter real CORE_GAIN_DB     = 19.0,
    parameter real CORE_SOFT_V      = 1.0,
    parameter real CORE_CLIP_V      = 10.0,
    parameter real FOLLOWER_GAIN_DB = -1.2,
    parameter real FOLLOWER_SOFT_V  = 10.0,
    parameter real FOLLOWER_CLIP_V  = 100.0,
    parameter real CLIP_ORDER       = 8.0,
    parameter real POLE_MHZ         = 200.0,
    parameter real OFFSET_V         = 0.0,
    parameter real VCM_V            = 0.9,
    parameter real SETTLE_NS        = 250.0,
    parameter real LO_SETTLE_NS     = 20.0,
    parameter real TONE_DBM         = -40.0,
    parameter real FIRST_MHZ        = 10.0,
    parameter real SECOND_MHZ       = 0.0,
    parameter real LO_DELAY_NS      = 62.5,
    parameter real START_NS         = 1000.0,
    parameter real STOP_NS          = 2000.0,
    parameter real STEP_NS          = 0.25
);

    localparam real PI = 3.14159265358979;

    // available voltage of a 50 ohm source
    localparam real AMPLITUDE = $sqrt(0.4 * 10.0 ** (TONE_DBM / 10.0)) / 2.0;

    logic en_bias = 1'b0;
    logic en_lo = 1'b0;
    real  rf = 0.0;
    real  bb_p;
    real  bb_n;
    int   record;

    gibmix_model #(
        .CORE_GAIN_DB     (CORE_GAIN_DB),
        .CORE_SOFT_V      (CORE_SOFT_V),
        .CORE_CLIP_V      (CORE_CLIP_V),
        .FOLLOWER_GAIN_DB (FOLLOWER_GAIN_DB),
        .FOLLOWER_SOFT_V  (FOLLOWER_SOFT_V),
        .FOLLOWER_CLIP_V  (FOLLOWER_CLIP_V),
        .CLIP_ORDER       (CLIP_ORDER),
        .POLE_MHZ         (POLE_MHZ),
        .OFFSET_V         (OFFSET_V),
        .VCM_V            (VCM_V),
        .SETTLE_NS        (SETTLE_NS),
        .LO_SETTLE_NS     (LO_SETTLE_NS),
        .STEP_NS          (STEP_NS)
    ) dut (
        .en_bias (en_bias),
        .en_lo   (en_lo),
        .rf      (rf),
        .bb_p    (bb_p),
        .bb_n    (bb_n)
    );

    // tones, half a step ahead of the model so that it reads each new value
    initial begin
        #(STEP_NS / 2.0);
        forever begin
            rf = AMPLITUDE * $cos(2.0 * PI * FIRST_MHZ * 1.0e-3 * $realtime);
            if (SECOND_MHZ > 0.0)
                rf = rf + AMPLITUDE * $cos(2.0 * PI * SECOND_MHZ * 1.0e-3 * $realtime);
            #(STEP_NS);
        end
    end

    // enables as the sequencer gives them
    initial begin
        #10.0 en_bias = 1'b1;
        #(LO_DELAY_NS) en_lo = 1'b1;
    end

    // samples a quarter step after each model update
    initial begin
        record = $fopen("model.dat", "w");
        $fdisplay(record, "time bb_p bb_n");
        #(START_NS + STEP_NS / 4.0);
        while ($realtime <= STOP_NS + STEP_NS / 2.0) begin
            $fdisplay(record, "%.6e %.9e %.9e", $realtime * 1.0e-9, bb_p, bb_n);
            #(STEP_NS);
        end
        $fclose(record);
        $finish;
    end

endmodule
