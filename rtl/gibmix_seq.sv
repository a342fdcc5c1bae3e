module gibmix_seq #(
    parameter int LO_DELAY    = 2,
    parameter int READY_DELAY = 10
) (
    input  logic clk,
    input  logic pd,
    output logic en_bias,
    output logic en_lo,
    output logic ready
);

    localparam int COUNT_WIDTH = $clog2(READY_DELAY + 1);

    if (LO_DELAY < 1 || READY_DELAY < LO_DELAY) begin : delay_check
        $error("gibmix_seq needs 1 <= LO_DELAY <= READY_DELAY");
    end

    logic                   gclk;
    logic [1:0]             sync;
    logic                   sequence_reset;
    logic [COUNT_WIDTH-1:0] count;

    // clock gate
    // the gate enable comes straight from the asynchronous pd, so a pd edge
    // near a clk rise can leave a runt pulse on gclk. when pd rises, every
    // register on gclk is already in its asynchronous clear. when pd falls,
    // the synchroniser can at worst take a runt as an edge, which moves the
    // release by one cycle, and sequence_reset holds the sequence registers
    // until sync[1] is set. STA cannot check this, as pd is asynchronous.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (~pd),
        .GCLK (gclk)
    );

    // release synchroniser
    always_ff @(posedge gclk or posedge pd) begin
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};
    end

    assign sequence_reset = pd | ~sync[1];

    // enable sequence
    always_ff @(posedge gclk or posedge sequence_reset) begin
        if (sequence_reset) begin
            en_bias <= 1'b0;
            en_lo   <= 1'b0;
            ready   <= 1'b0;
            count   <= '0;
        end else begin
            en_bias <= 1'b1;
            if (en_bias && count != COUNT_WIDTH'(READY_DELAY - 1))
                count <= count + 1'b1;
            en_lo <= en_bias && count >= COUNT_WIDTH'(LO_DELAY - 1);
            ready <= en_bias && count >= COUNT_WIDTH'(READY_DELAY - 1);
        end
    end

endmodule
