// ===========================================================================
// fultap_phase.sv    Five-phase ring with track and release windows
// ===========================================================================

`timescale 1ns / 10ps

module fultap_phase (
    input  logic        clk,
    input  logic        rstn,
    input  logic [11:0] dsel,
    output logic [4:0]  trk,
    output logic [19:0] rel
);

    localparam int TAPS   = 4;
    localparam int PHASES = 5;

    logic [1:0]             reset_sync;
    logic                   reset_n;
    logic [PHASES-1:0]      ring;
    logic [11:0]            dsel_meta;
    logic [11:0]            dsel_sync;
    logic [TAPS-1:0][2:0]   code;
    logic [19:0]            rel_next;

    // ring index (p + k) mod 5 for each path p
    function automatic logic [PHASES-1:0] rotate(input logic [PHASES-1:0] phase, input logic [2:0] k);
        case (k)
            3'd0:    rotate = phase;
            3'd1:    rotate = {phase[0],   phase[4:1]};
            3'd2:    rotate = {phase[1:0], phase[4:2]};
            3'd3:    rotate = {phase[2:0], phase[4:3]};
            default: rotate = {phase[3:0], phase[4]};
        endcase
    endfunction

    // -----------------------------------------------------------------------
    // Reset release
    // -----------------------------------------------------------------------

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) reset_sync <= 2'b00;
        else       reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // -----------------------------------------------------------------------
    // Ring and track windows
    // -----------------------------------------------------------------------

    // Stage 0 loads the NOR of stages 0 to 3, not of 1 to 4: the latter turns
    // a one-hot state on stage 0 into a two-hot one.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) ring <= '0;
        else          ring <= {ring[3:0], ~|ring[3:0]};

    assign trk = ring;

    // -----------------------------------------------------------------------
    // Delay codes
    // -----------------------------------------------------------------------

    // The synchroniser runs from RSTN itself, so it holds DSEL by the time the
    // ring leaves reset and the first code load is valid.
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            dsel_meta <= '0;
            dsel_sync <= '0;
        end else begin
            dsel_meta <= dsel;
            dsel_sync <= dsel_meta;
        end

    // once per turn, on entry to phase 0, and on leaving reset
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) code <= '0;
        else if (ring[4] || ring == '0)
            for (int t = 0; t < TAPS; t++)
                code[t] <= (dsel_sync[3*t +: 3] > 3'd4) ? 3'd4 : dsel_sync[3*t +: 3];

    // -----------------------------------------------------------------------
    // Release windows
    // -----------------------------------------------------------------------

    // Taken on the falling edge in phase q - 1, so the bit for phase q holds
    // through the whole CK-high half of phase q.
    for (genvar t = 0; t < TAPS; t++) begin : tap
        assign rel_next[PHASES*t +: PHASES] = rotate(ring, code[t]);
    end

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) rel <= '0;
        else          rel <= rel_next;

endmodule
