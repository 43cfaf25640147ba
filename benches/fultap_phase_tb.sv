// ===========================================================================
// fultap_phase_tb.sv    Self-checking testbench of the phase generator
// ===========================================================================

`timescale 1ns / 100fs

module fultap_phase_tb;

    localparam int  TAPS   = 4;
    localparam int  PHASES = 5;
    localparam real PERIOD = 3.125;
    localparam real STEP   = PERIOD / 8;
    localparam real PROBE  = 3 * PERIOD / 8;
    localparam real LIMIT  = 1.0e6;

    logic        clk  = 1'b0;
    logic        rstn = 1'b0;
    logic [11:0] dsel = '0;
    logic [11:0] dsel_saturated;
    logic [4:0]  trk, twin_trk;
    logic [19:0] rel, twin_rel;

    int failures = 0;

    always #(PERIOD / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Designs under test
    // -----------------------------------------------------------------------

    // The twin sees every DSEL field above 4 as 4 and must match cycle for cycle.
    for (genvar t = 0; t < TAPS; t++) begin : saturated
        assign dsel_saturated[3*t +: 3] = (dsel[3*t +: 3] > 3'd4) ? 3'd4 : dsel[3*t +: 3];
    end

    fultap_phase dut (
        .clk  (clk),
        .rstn (rstn),
        .dsel (dsel),
        .trk  (trk),
        .rel  (rel)
    );

    fultap_phase twin (
        .clk  (clk),
        .rstn (rstn),
        .dsel (dsel_saturated),
        .trk  (twin_trk),
        .rel  (twin_rel)
    );

    // -----------------------------------------------------------------------
    // Helpers
    // -----------------------------------------------------------------------

    function automatic logic [2:0] saturate(input logic [2:0] select);
        return (select > 3'd4) ? 3'd4 : select;
    endfunction

    function automatic bit one_hot(input logic [4:0] bits);
        return !$isunknown(bits) && $countones(bits) == 1;
    endfunction

    function automatic int index_of(input logic [4:0] bits);
        for (int i = 0; i < PHASES; i++)
            if (bits === 5'b1 << i) return i;
        return -1;
    endfunction

    function automatic int wrap(input int phase);
        return ((phase % PHASES) + PHASES) % PHASES;
    endfunction

    task automatic fail(input string text);
        failures++;
        $display("FAIL %10.3f ns  %s", $realtime, text);
    endtask

    // -----------------------------------------------------------------------
    // Reference code: synchroniser and load on entry to phase 0
    // -----------------------------------------------------------------------

    logic [2:0]  expected_code [TAPS];
    logic [11:0] sync_first, sync_second;
    int          period = 0;

    always @(posedge clk or negedge rstn)
        if (!rstn) begin
            sync_first  = '0;
            sync_second = '0;
        end else begin
            period++;
            if (trk[4] === 1'b1 || trk === '0)
                for (int t = 0; t < TAPS; t++)
                    expected_code[t] = saturate(sync_second[3*t +: 3]);
            sync_second = sync_first;
            sync_first  = dsel;
        end

    // -----------------------------------------------------------------------
    // Scoreboard state
    // -----------------------------------------------------------------------

    bit         expect_ring = 1'b0;
    bit         ring_live;
    logic [4:0] last_high_trk;

    bit         low_valid;
    logic [4:0] low_trk;
    logic [2:0] low_code [TAPS];

    int last_track    [PHASES];
    bit track_known   [PHASES];
    int last_sample   [TAPS];
    int last_code     [TAPS];
    bit release_known [TAPS];

    int releases_checked = 0;
    int steps_checked    = 0;
    int coverage [TAPS][PHASES];

    task automatic forget();
        ring_live = 1'b0;
        low_valid = 1'b0;
        for (int p = 0; p < PHASES; p++) track_known[p] = 1'b0;
        for (int t = 0; t < TAPS; t++) release_known[t] = 1'b0;
    endtask

    always @(negedge rstn) forget();

    task automatic compare_twin(input string half);
        if (trk !== twin_trk || rel !== twin_rel)
            fail($sformatf("%s half: DSEL %o gives trk %b rel %h, the same DSEL saturated gives trk %b rel %h",
                           half, dsel, trk, rel, twin_trk, twin_rel));
    endtask

    // -----------------------------------------------------------------------
    // Window edges
    // -----------------------------------------------------------------------

    // Track bits are used while CK is low and release bits while CK is high,
    // so a bit that moves inside its own half cuts or widens a window.
    always @(trk)
        if (rstn === 1'b1 && expect_ring && clk === 1'b0)
            fail($sformatf("trk changed to %b inside a CK-low half", trk));

    always @(rel)
        if (rstn === 1'b1 && expect_ring && clk === 1'b1)
            fail($sformatf("rel changed to %h inside a CK-high half", rel));

    always @(trk or rel)
        if (rstn === 1'b0 && (trk !== '0 || rel !== '0))
            fail($sformatf("trk %b rel %h with RSTN low", trk, rel));

    // -----------------------------------------------------------------------
    // CK-low half: track windows
    // -----------------------------------------------------------------------

    always @(negedge clk) begin
        #(PROBE);
        compare_twin("CK-low");
        low_valid = rstn === 1'b1 && expect_ring;
        low_trk   = trk;
        for (int t = 0; t < TAPS; t++) low_code[t] = expected_code[t];
        if (!rstn && (trk !== '0 || rel !== '0))
            fail($sformatf("CK-low half in reset: trk %b rel %h", trk, rel));
        if (low_valid && ring_live && one_hot(trk)) begin
            last_track[index_of(trk)]  = period;
            track_known[index_of(trk)] = 1'b1;
        end
    end

    // -----------------------------------------------------------------------
    // CK-high half: ring and release windows
    // -----------------------------------------------------------------------

    task automatic check_releases();
        int         phase, code, path, seen, sample, step;
        logic [4:0] bits;

        phase = wrap(index_of(low_trk) + 1);
        for (int t = 0; t < TAPS; t++) begin
            bits = rel[PHASES*t +: PHASES];
            code = low_code[t];
            path = wrap(phase - 1 - code);
            seen = index_of(bits);
            if (!one_hot(bits)) begin
                fail($sformatf("tap %0d releases %b in phase %0d, code %0d wants path %0d alone",
                               t, bits, phase, code, path));
                continue;
            end
            if (seen != path) begin
                fail($sformatf("tap %0d releases path %0d in phase %0d as code %0d, code %0d wants path %0d",
                               t, seen, phase, wrap(phase - 1 - seen), code, path));
                continue;
            end
            coverage[t][code]++;

            // sample order across a code step
            if (!track_known[seen]) continue;
            sample = last_track[seen];
            if (release_known[t]) begin
                step = code - last_code[t];
                if (sample - last_sample[t] != 1 - step)
                    fail($sformatf("tap %0d delivers sample %0d after %0d across code %0d to %0d, a step of %0d samples",
                                   t, sample, last_sample[t], last_code[t], code, 1 - step));
                else if (step != 0)
                    steps_checked++;
            end
            last_sample[t]   = sample;
            last_code[t]     = code;
            release_known[t] = 1'b1;
        end
        releases_checked++;
    endtask

    always @(posedge clk) begin
        #(PROBE);
        compare_twin("CK-high");
        if (rstn !== 1'b1) begin
            if (trk !== '0 || rel !== '0)
                fail($sformatf("CK-high half in reset: trk %b rel %h", trk, rel));
        end else if (!expect_ring) begin
            forget();
        end else begin

            // ring
            if (!ring_live) begin
                if (one_hot(trk))
                    ring_live = 1'b1;
                else if (trk !== '0)
                    fail($sformatf("ring starts in state %b", trk));
            end else if (trk !== {last_high_trk[3:0], last_high_trk[4]}) begin
                fail($sformatf("ring moves from %b to %b", last_high_trk, trk));
                ring_live = 1'b0;
            end
            last_high_trk = trk;

            // releases
            if (low_valid && low_trk === '0) begin
                if (rel !== '0)
                    fail($sformatf("rel %h in the first half after reset", rel));
            end else if (low_valid && one_hot(low_trk)) begin
                check_releases();
            end
        end
    end

    // -----------------------------------------------------------------------
    // Stimulus tasks
    // -----------------------------------------------------------------------

    function automatic logic [11:0] spread(input int first);
        logic [11:0] select;
        for (int t = 0; t < TAPS; t++)
            select[3*t +: 3] = 3'((first + t) % 8);
        return select;
    endfunction

    // Stimuli change one eighth of a period after an edge, never on one.
    task automatic wait_periods(input int periods);
        repeat (periods) @(posedge clk);
        #(STEP);
    endtask

    task automatic go_to(input int phase, input bit low_half);
        int periods = 0;
        do begin
            @(posedge clk) #(STEP);
            periods++;
        end while (trk !== 5'b1 << phase && periods <= PHASES);
        if (trk !== 5'b1 << phase)
            fail($sformatf("ring never reaches phase %0d (trk %b)", phase, trk));
        if (low_half) begin
            @(negedge clk) #(STEP);
        end
    endtask

    task automatic step_select(input int from, input int to, input int phase, input bit low_half);
        dsel = spread(from);
        wait_periods(3 * PHASES);
        go_to(phase, low_half);
        dsel = spread(to);
        wait_periods(3 * PHASES);
    endtask

    logic [4:0] forced;

    task automatic ring_from(input logic [4:0] state);
        int reached = 0;

        @(posedge clk) #(STEP);
        expect_ring = 1'b0;
        forced      = state;
        force dut.ring  = forced;
        force twin.ring = forced;
        #(STEP);
        release dut.ring;
        release twin.ring;

        for (int edges = 1; edges <= PHASES && reached == 0; edges++) begin
            @(posedge clk) #(STEP);
            if (one_hot(trk)) reached = edges;
        end
        if (reached == 0)
            fail($sformatf("ring from %b is still %b after %0d cycles", state, trk, PHASES));
        expect_ring = 1'b1;
        wait_periods(4 * PHASES);
    endtask

    // Hold 0 releases RSTN within the half it fell in, with no clock edge between.
    task automatic reset_at(input int phase, input bit low_half, input int hold, input bit release_low,
                            input logic [11:0] select);
        int edges = 0;

        go_to(phase, low_half);
        rstn = 1'b0;
        #0.01;
        if (trk !== '0 || rel !== '0)
            fail($sformatf("RSTN fell in phase %0d, %s half, outputs still trk %b rel %h",
                           phase, low_half ? "CK-low" : "CK-high", trk, rel));
        dsel = select;
        if (hold == 0) begin
            #(STEP);
        end else begin
            repeat (hold) @(posedge clk);
            if (release_low) @(negedge clk);
            #(STEP);
        end
        rstn = 1'b1;

        do begin
            @(posedge clk) #(STEP);
            edges++;
        end while (trk === '0 && edges < 2 * PHASES);
        if (edges != 3 || trk !== 5'b00001)
            fail($sformatf("ring starts in state %b on the rising edge %0d after reset, not phase 0 on the third",
                           trk, edges));
        wait_periods(3 * PHASES);
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    int changes = 0;
    int resets  = 0;

    initial begin
        wait_periods(3);
        expect_ring = 1'b1;
        rstn        = 1'b1;
        wait_periods(4 * PHASES);

        // every code on every tap, 5 to 7 included
        for (int first = 0; first < 8; first++) begin
            dsel = spread(first);
            wait_periods(5 * PHASES);
        end

        // DSEL steps in every phase and half
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++)
                if (from != to)
                    for (int position = 0; position < 2 * PHASES; position++) begin
                        step_select(from, to, position / 2, position % 2);
                        changes++;
                    end

        // ring from every state
        dsel = spread(2);
        for (int state = 0; state < 32; state++)
            ring_from(5'(state));

        // reset in every phase and half
        for (int position = 0; position < 2 * PHASES; position++)
            for (int hold = 0; hold < 3; hold++) begin
                reset_at(position / 2, position % 2, hold == 0 ? 0 : 2, hold == 2, spread(position + hold));
                resets++;
            end

        summarise();
    end

    initial begin
        #(LIMIT);
        fail("time-out before the sequence ended");
        summarise();
    end

    // -----------------------------------------------------------------------
    // Summary
    // -----------------------------------------------------------------------

    task automatic summarise();
        for (int t = 0; t < TAPS; t++)
            for (int code = 0; code < PHASES; code++)
                if (coverage[t][code] == 0)
                    fail($sformatf("tap %0d never released with code %0d", t, code));
        if (steps_checked == 0)
            fail("no code step was checked sample by sample");
        $display("checked %0d release halves, %0d code steps, %0d DSEL changes, %0d resets",
                 releases_checked, steps_checked, changes, resets);
        $display("failures = %0d", failures);
        $finish(0);
    endtask

endmodule
