`timescale 1ns / 1ps

// rf is the in-phase envelope of the available RF voltage against the LO
// (a tone of amplitude a at f_LO + f arrives as a cos(2 pi f t)), and the LO
// is taken at its nominal 0 dBm. bb_p and bb_n are the baseband outputs in V.
// The core stage gives the differential voltage at the quad loads, and the
// follower stage the differential baseband; one pole stands for both.
module gibmix_model #(
    parameter real CORE_GAIN_DB     = 19.0,
    parameter real CORE_SOFT_V      = 1.0,
    parameter real CORE_CLIP_V      = 10.0,
    parameter real FOLLOWER_GAIN_DB = -1.2,
    parameter real FOLLOWER_SOFT_V  = 10.0,
    parameter real FOLLOWER_CLIP_V  = 100.0,
    parameter real CLIP_ORDER       = 8.0,
    parameter real POLE_MHZ         = 200.0,
    parameter real OFFSET_V         = 0.0,
    parameter real OFFSET_SIGMA_V   = 0.0,
    parameter int  SEED             = 1,
    parameter real VCM_V            = 0.9,
    parameter real SETTLE_NS        = 250.0,
    parameter real LO_SETTLE_NS     = 20.0,
    parameter real STEP_NS          = 0.25
) (
    input  logic en_bias,
    input  logic en_lo,
    input  real  rf,
    output real  bb_p,
    output real  bb_n
);

    localparam real PI = 3.14159265358979;

    // first-order settling within 2% after the settling time
    localparam real SETTLED_LN = 3.912023005;
    localparam real BIAS_TAU_NS = SETTLE_NS / SETTLED_LN;
    localparam real LO_TAU_NS = LO_SETTLE_NS / SETTLED_LN;

    real core_gain;
    real follower_gain;
    real offset;
    real pole_alpha;
    real bias_on_ns;
    real lo_on_ns;
    real bias;
    real lo_path;
    real core_out;
    real follower_out;
    real filtered;
    real differential;

    // one mismatch draw of the offset, in microvolts of a unit sigma
    int seed = SEED;

    // soft tanh compression, then a Rapp limit at the clip level
    function automatic real compress(input real level, input real soft_v, input real clip_v);
        real limited;
        real clip_ratio;
        limited = soft_v * $tanh(level / soft_v);
        clip_ratio = (limited / clip_v) ** 2;
        return limited / $pow(1.0 + clip_ratio ** CLIP_ORDER, 0.5 / CLIP_ORDER);
    endfunction

    initial begin
        core_gain = 10.0 ** (CORE_GAIN_DB / 20.0);
        follower_gain = 10.0 ** (FOLLOWER_GAIN_DB / 20.0);
        offset = OFFSET_V + OFFSET_SIGMA_V * $dist_normal(seed, 0, 1000000) / 1.0e6;
        pole_alpha = 1.0 - $exp(-2.0 * PI * POLE_MHZ * 1.0e-3 * STEP_NS);
        bias = 0.0;
        lo_path = 0.0;
        filtered = 0.0;
        bb_p = 0.0;
        bb_n = 0.0;
    end

    // enable times
    always @(posedge en_bias) bias_on_ns = $realtime;
    always @(posedge en_lo) lo_on_ns = $realtime;

    always begin
        #(STEP_NS);

        // bias and LO path settling
        bias = en_bias === 1'b1 ? 1.0 - $exp(-($realtime - bias_on_ns) / BIAS_TAU_NS) : 0.0;
        lo_path = en_bias === 1'b1 && en_lo === 1'b1 ?
            1.0 - $exp(-($realtime - lo_on_ns) / LO_TAU_NS) : 0.0;

        // conversion at the quad loads, then the follower
        core_out = compress(core_gain * rf, CORE_SOFT_V, CORE_CLIP_V);
        follower_out = compress(follower_gain * core_out, FOLLOWER_SOFT_V, FOLLOWER_CLIP_V) * bias * lo_path;

        // baseband pole
        filtered = filtered + pole_alpha * (follower_out - filtered);

        // offset and common mode
        differential = filtered + offset * bias;
        bb_p = VCM_V * bias + differential / 2.0;
        bb_n = VCM_V * bias - differential / 2.0;
    end

endmodule
