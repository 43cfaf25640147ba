// ===========================================================================
// fultap_phase_reset_tb.sv    Unknown outputs of the phase generator after reset
// ===========================================================================

`timescale 1ns / 100fs

module fultap_phase_reset_tb;

    localparam int  TAPS     = 4;
    localparam int  CLOCKS   = 3;
    localparam int  PATTERNS = 8;
    localparam int  CASES    = CLOCKS * PATTERNS * 2;
    localparam real PERIOD   = 3.125;
    localparam real LIMIT    = 1.0e4;

    // clock modes
    localparam int RUNNING      = 0;
    localparam int STOPPED_LOW  = 1;
    localparam int STOPPED_HIGH = 2;

    int unknown_outputs = 0;
    int checkpoints     = 0;
    int finished        = 0;

    // -----------------------------------------------------------------------
    // One design per clock mode, DSEL pattern and DSEL state before reset
    // -----------------------------------------------------------------------

    for (genvar clock = 0; clock < CLOCKS; clock++) begin : mode
        for (genvar pattern = 0; pattern < PATTERNS; pattern++) begin : select
            for (genvar unknown = 0; unknown < 2; unknown++) begin : early

                logic        clk     = (clock == STOPPED_HIGH);
                logic        rstn    = 1'bx;
                logic        running = (clock == RUNNING);
                logic [11:0] dsel;
                logic [4:0]  trk;
                logic [19:0] rel;

                fultap_phase dut (
                    .clk  (clk),
                    .rstn (rstn),
                    .dsel (dsel),
                    .trk  (trk),
                    .rel  (rel)
                );

                always begin
                    wait (running);
                    #(PERIOD / 2) clk = ~clk;
                end

                // Samples start 0.3 ns after a clock edge, and a clock that starts
                // shifts them by a quarter period, so none falls on an edge.
                task automatic sample();
                    unknown_outputs += $countbits({trk, rel}, 1'bx, 1'bz);
                    checkpoints++;
                endtask

                initial begin
                    logic [11:0] chosen;
                    for (int t = 0; t < TAPS; t++)
                        chosen[3*t +: 3] = 3'((pattern + t) % 8);
                    dsel = unknown ? 12'bx : chosen;

                    // reset from the power-up state
                    #(5 * PERIOD + 0.3);
                    rstn = 1'b0;
                    #0.01;
                    sample();
                    repeat (8) begin
                        #(PERIOD / 2);
                        sample();
                    end

                    // DSEL settles and a stopped clock low starts, still in reset
                    dsel = chosen;
                    if (clock == STOPPED_LOW) begin
                        running = 1'b1;
                        #(PERIOD / 4);
                    end
                    repeat (8) begin
                        #(PERIOD / 2);
                        sample();
                    end

                    // release, then a clock stopped high starts
                    rstn = 1'b1;
                    if (clock == STOPPED_HIGH) begin
                        repeat (4) begin
                            #(PERIOD / 2);
                            sample();
                        end
                        running = 1'b1;
                        #(PERIOD / 4);
                    end
                    repeat (80) begin
                        #(PERIOD / 2);
                        sample();
                    end
                    finished++;
                end

            end
        end
    end

    // -----------------------------------------------------------------------
    // Summary
    // -----------------------------------------------------------------------

    initial begin
        wait (finished == CASES);
        $display("%0d designs, %0d checkpoints", CASES, checkpoints);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

    // A run that stops short prints no figure, so the bench cannot pass it.
    initial begin
        #(LIMIT);
        $display("reset test stopped after %0d of %0d designs", finished, CASES);
        $finish(1);
    end

endmodule
