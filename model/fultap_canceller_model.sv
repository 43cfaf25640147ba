// ===========================================================================
// fultap_canceller_model.sv    Four taps, phase generator and TIA
// ===========================================================================
`timescale 1ns/100fs

module fultap_canceller_model #(
    parameter int  TAPS    = 4,
    parameter real STEP_NS = 0.01
) (
    input  logic        ck,
    input  logic        rstn,
    input  logic        tick,
    input  logic [11:0] dsel,
    input  int          code [0:TAPS-1],
    input  logic [3:0]  trim [0:TAPS-1],
    input  real         tx,
    input  real         injected,
    output real         out
);

    logic [4:0]  trk;
    logic [19:0] rel;
    real         hold    [0:TAPS-1];
    real         current [0:TAPS-1];
    real         summed;

    // the phase generator's own RTL
    fultap_phase phase (
        .clk  (ck),
        .rstn (rstn),
        .dsel (dsel),
        .trk  (trk),
        .rel  (rel)
    );

    // -----------------------------------------------------------------------
    // Taps
    // -----------------------------------------------------------------------

    for (genvar t = 0; t < TAPS; t++) begin : tap
        fultap_delay_model #(.STEP_NS(STEP_NS)) delay (
            .ck   (ck),
            .trk  (trk),
            .rel  (rel[5*t +: 5]),
            .code (phase.code[t]),
            .trim (trim[t]),
            .tick (tick),
            .tx   (tx),
            .hold (hold[t])
        );

        fultap_dac_model dac (
            .code    (code[t]),
            .hold    (hold[t]),
            .current (current[t])
        );
    end

    // -----------------------------------------------------------------------
    // Summing node and TIA
    // -----------------------------------------------------------------------

    always @* summed = current[0] + current[1] + current[2] + current[3] + injected;

    fultap_tia_model #(.STEP_NS(STEP_NS)) tia (
        .tick    (tick),
        .current (summed),
        .out     (out)
    );

endmodule
