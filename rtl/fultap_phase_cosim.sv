// ===========================================================================
// fultap_phase_cosim.sv    Phase generator on one input and one output vector
// ===========================================================================

`timescale 1ns / 10ps

// d_cosim hands over the first node of each list as the most significant bit,
// so both vectors count upward from 0 to keep list order and bit index equal.
module fultap_phase_cosim (
    input  wire [0:13] pins_in,
    output wire [0:24] pins_out
);

    logic [11:0] dsel;
    logic [4:0]  trk;
    logic [19:0] rel;

    for (genvar i = 0; i < 12; i++) begin : select_bit
        assign dsel[i] = pins_in[2 + i];
    end

    for (genvar i = 0; i < 5; i++) begin : track_bit
        assign pins_out[i] = trk[i];
    end

    for (genvar i = 0; i < 20; i++) begin : release_bit
        assign pins_out[5 + i] = rel[i];
    end

    fultap_phase phase (
        .clk  (pins_in[0]),
        .rstn (pins_in[1]),
        .dsel (dsel),
        .trk  (trk),
        .rel  (rel)
    );

endmodule
