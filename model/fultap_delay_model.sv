// ===========================================================================
// fultap_delay_model.sv    Five-path sampled delay line, real-valued
// ===========================================================================
`timescale 1ns/100fs

module fultap_delay_model #(
    parameter int  PATHS     = 5,
    parameter real PERIOD_NS = 3.125,
    parameter real STEP_NS   = 0.01
) (
    input  logic             ck,
    input  logic [PATHS-1:0] trk,
    input  logic [PATHS-1:0] rel,
    input  logic [2:0]       code,
    input  logic [3:0]       trim,
    input  logic             tick,
    input  real              tx,
    output real              hold
);

    // -----------------------------------------------------------------------
    // Parameters per delay code, from the delay cell alone at trim 8
    // -----------------------------------------------------------------------
    // gain: DC gain a = Cs/K; beta: share of the old hold charge that a
    // release keeps, Ch/(K + Ch); lag_ns: sampling instant before the rising
    // edge; open_ns, tau_ns: release start after the rising edge and its time
    // constant; feed: TX coupled onto the held node through the off switches.

    real gain    [0:4];
    real beta    [0:4];
    real lag_ns  [0:4];
    real open_ns [0:4];
    real tau_ns  [0:4];
    real feed    [0:4];

    // trim law, a(t) / a(8); a trim that no block run measured stays negative
    real trim_factor [0:15];

    // -----------------------------------------------------------------------
    // Parameter file
    // -----------------------------------------------------------------------
    // delay K GAIN BETA LAG_NS OPEN_NS TAU_NS FEED | trim T FACTOR; other
    // lines belong to the other blocks.

    initial begin : parameters
        string path, word;
        int    file, k, seen_delay, seen_trim;
        real   a, b, c, d, e, f;
        seen_delay = 0;
        seen_trim  = 0;
        for (int t = 0; t < 16; t++)
            trim_factor[t] = -1.0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "delay model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "delay model: cannot open %s", path);
        while ($fscanf(file, "%s", word) == 1) begin
            if (word == "delay") begin
                if ($fscanf(file, "%d %f %f %f %f %f %f", k, a, b, c, d, e, f) != 7 || k < 0 || k > 4 || e <= 0.0)
                    $fatal(1, "delay model: bad delay line");
                gain[k]    = a;
                beta[k]    = b;
                lag_ns[k]  = c;
                open_ns[k] = d;
                tau_ns[k]  = e;
                feed[k]    = f;
                seen_delay++;
            end else if (word == "trim") begin
                if ($fscanf(file, "%d %f", k, a) != 2 || k < 0 || k > 15)
                    $fatal(1, "delay model: bad trim line");
                trim_factor[k] = a;
                seen_trim++;
            end else
                void'($fgets(word, file));
        end
        $fclose(file);
        if (seen_delay != 5 || trim_factor[8] != 1.0)
            $fatal(1, "delay model: needs 5 delay lines and trim 8 at 1");
    end

    // -----------------------------------------------------------------------
    // Sampling
    // -----------------------------------------------------------------------
    // The path whose track bit is set in the CK-low half is sampled lag_ns
    // before the next rising edge, the freeze timed from the falling edge.

    real sampled [0:PATHS-1];

    always @(negedge ck) begin : freeze
        logic [PATHS-1:0] tracking;
        logic [2:0]       k;
        tracking = trk;
        k        = code;
        #(PERIOD_NS / 2.0 - lag_ns[k]);
        for (int p = 0; p < PATHS; p++)
            if (tracking[p])
                sampled[p] = tx;
    end

    // -----------------------------------------------------------------------
    // Release and charge sharing
    // -----------------------------------------------------------------------
    // y = a (1 - beta) x + beta y_old, reached with tau_ns from open_ns after
    // the rising edge until the falling edge.

    real    target;
    logic   releasing = 1'b0;
    logic [2:0] active_code;

    always @(posedge ck) begin : share_charge
        logic [PATHS-1:0] releasing_paths;
        releasing_paths = rel;
        active_code     = code;
        #(open_ns[active_code]);
        if (trim_factor[trim] < 0.0)
            $fatal(1, "delay model: trim %0d was not measured", trim);
        for (int p = 0; p < PATHS; p++)
            if (releasing_paths[p]) begin
                target = gain[active_code] * trim_factor[trim] * (1.0 - beta[active_code]) * sampled[p]
                         + beta[active_code] * hold;
                releasing = 1'b1;
            end
    end

    always @(negedge ck)
        releasing = 1'b0;

    // between releases the held node follows TX by the coupling of the off switches
    real last_tx = 0.0;

    initial hold = 0.0;

    always @(posedge tick) begin
        if (releasing)
            hold = hold + (target - hold) * (1.0 - $exp(-STEP_NS / tau_ns[active_code]));
        else
            hold = hold + feed[code] * (tx - last_tx);
        last_tx = tx;
    end

endmodule
