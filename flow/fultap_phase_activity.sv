// ===========================================================================
// fultap_phase_activity.sv    Phase generator stimulus for the power estimate
// ===========================================================================

`timescale 1ns / 100fs

module fultap_phase_activity;

    // the power deck's clock, reset and delay codes; times in ps
    parameter int          PERIOD_PS     = 3125;
    parameter int          FIRST_EDGE_PS = 1025;
    parameter int          RESET_PS      = 5050;
    parameter int          START_PS      = 61875;
    parameter int          STOP_PS       = 93125;
    parameter logic [11:0] DSEL          = 12'd0;

    logic        clk  = 1'b0;
    logic        rstn = 1'b0;
    logic [4:0]  trk;
    logic [19:0] rel;

    fultap_phase dut (
        .clk  (clk),
        .rstn (rstn),
        .dsel (DSEL),
        .trk  (trk),
        .rel  (rel)
    );

    initial begin
        #(FIRST_EDGE_PS / 1000.0);
        forever begin
            clk = 1'b1;
            #(PERIOD_PS / 2000.0);
            clk = 1'b0;
            #(PERIOD_PS / 2000.0);
        end
    end

    initial begin
        #(RESET_PS / 1000.0) rstn = 1'b1;
    end

    // The file holds the power window alone, and a last dump of every value
    // marks its end, because the reader takes the span of the file's times.
    initial begin
        $dumpfile("fultap_phase_activity.vcd");
        #(START_PS / 1000.0) $dumpvars(0, dut);
        #((STOP_PS - START_PS) / 1000.0) $dumpall;
        $finish;
    end

endmodule
