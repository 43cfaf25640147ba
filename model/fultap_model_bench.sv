// ===========================================================================
// fultap_model_bench.sv    Stimulus, bench channel and stages of the model
// ===========================================================================
`timescale 1ns/100fs

module fultap_model_bench #(
    // the model's time step; make model-step halves it
    parameter real STEP_NS = 0.01
);

    localparam int  TAPS       = 4;
    localparam int  MAX_STAGES = 16;
    localparam int  MAX_TONES  = 4;
    localparam int  MAX_PATHS  = 4;
    localparam int  HISTORY    = 8192;
    localparam real PERIOD_NS  = 3.125;
    localparam real PI         = 3.14159265358979;

    logic        ck   = 1'b0;
    logic        rstn = 1'b0;
    logic        tick = 1'b0;
    logic [11:0] dsel = '0;
    int          code [0:TAPS-1];
    logic [3:0]  trim [0:TAPS-1];
    real         tx = 0.0;
    real         injected = 0.0;
    real         out, reference;

    fultap_canceller_model #(.STEP_NS(STEP_NS)) canceller (
        .ck       (ck),
        .rstn     (rstn),
        .tick     (tick),
        .dsel     (dsel),
        .code     (code),
        .trim     (trim),
        .tx       (tx),
        .injected (injected),
        .out      (out)
    );

    // the channel alone through a second TIA, for the cancellation ratio
    fultap_tia_model #(.STEP_NS(STEP_NS)) channel_only (
        .tick    (tick),
        .current (injected),
        .out     (reference)
    );

    // -----------------------------------------------------------------------
    // Set-up file
    // -----------------------------------------------------------------------
    // stop NS | record NS | reset NS | tone AMP_V FREQ_MHZ | pulse AMP_V SIGMA_NS CENTER_NS
    // path SIEMENS DELAY_NS | stage START_NS D0..D3 C0..C3 T0..T3

    real stop_ns = 100.0, record_ns = 0.05, reset_ns = 5.0;
    int  tones = 0, paths = 0, stages = 0;
    real tone_amp [0:MAX_TONES-1], tone_mhz [0:MAX_TONES-1];
    real pulse_amp = 0.0, pulse_sigma_ns = 1.0, pulse_center_ns = 0.0;
    real path_gm [0:MAX_PATHS-1], path_delay_ns [0:MAX_PATHS-1];
    real stage_start_ns [0:MAX_STAGES-1];
    int  stage_setting  [0:MAX_STAGES-1][0:11];

    task automatic read_setup();
        string path, word;
        int    file, value;
        real   first, second, third;
        if (!$value$plusargs("setup=%s", path))
            $fatal(1, "model bench: no +setup=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model bench: cannot open %s", path);
        while ($fscanf(file, "%s", word) == 1) begin
            if (word == "stop") begin
                if ($fscanf(file, "%f", stop_ns) != 1) $fatal(1, "model bench: bad stop line");
            end else if (word == "record") begin
                if ($fscanf(file, "%f", record_ns) != 1 || record_ns < STEP_NS) $fatal(1, "model bench: bad record line");
            end else if (word == "reset") begin
                if ($fscanf(file, "%f", reset_ns) != 1) $fatal(1, "model bench: bad reset line");
            end else if (word == "tone") begin
                if (tones >= MAX_TONES || $fscanf(file, "%f %f", first, second) != 2)
                    $fatal(1, "model bench: bad tone line");
                tone_amp[tones] = first;
                tone_mhz[tones] = second;
                tones++;
            end else if (word == "pulse") begin
                if ($fscanf(file, "%f %f %f", pulse_amp, pulse_sigma_ns, pulse_center_ns) != 3
                    || pulse_sigma_ns <= 0.0)
                    $fatal(1, "model bench: bad pulse line");
            end else if (word == "path") begin
                if (paths >= MAX_PATHS || $fscanf(file, "%f %f", first, second) != 2
                    || second < 0.0 || second > (HISTORY - 2) * STEP_NS)
                    $fatal(1, "model bench: bad path line");
                path_gm[paths]       = first;
                path_delay_ns[paths] = second;
                paths++;
            end else if (word == "stage") begin
                if (stages >= MAX_STAGES || $fscanf(file, "%f", first) != 1)
                    $fatal(1, "model bench: bad stage line");
                stage_start_ns[stages] = first;
                for (int i = 0; i < 12; i++) begin
                    if ($fscanf(file, "%d", value) != 1)
                        $fatal(1, "model bench: bad stage line");
                    stage_setting[stages][i] = value;
                end
                stages++;
            end else
                $fatal(1, "model bench: unknown word %s", word);
        end
        $fclose(file);
        if (stages == 0)
            $fatal(1, "model bench: no stage");
    endtask

    // -----------------------------------------------------------------------
    // Clock, reset and stages
    // -----------------------------------------------------------------------

    initial #1.0 forever begin
        ck = 1'b1;
        #(PERIOD_NS / 2.0);
        ck = 1'b0;
        #(PERIOD_NS / 2.0);
    end

    always #(STEP_NS / 2.0) tick = ~tick;

    task automatic apply(input int stage);
        int d, c, r;
        for (int t = 0; t < TAPS; t++) begin
            d = stage_setting[stage][t];
            c = stage_setting[stage][4 + t];
            r = stage_setting[stage][8 + t];
            if (d < 0 || d > 7 || c < -31 || c > 31 || r < 0 || r > 15)
                $fatal(1, "model bench: setting out of range in stage %0d", stage);
            dsel[3*t +: 3] = d[2:0];
            code[t]        = c;
            trim[t]        = r[3:0];
        end
    endtask

    // -----------------------------------------------------------------------
    // Transmit replica and channel
    // -----------------------------------------------------------------------

    real history [0:HISTORY-1];
    int  newest = 0;

    function automatic real delayed_tx(input real delay_ns);
        real steps, part;
        int  whole, a, b;
        steps = delay_ns / STEP_NS;
        whole = $rtoi(steps);
        part  = steps - whole;
        a     = (newest - whole + HISTORY) % HISTORY;
        b     = (newest - whole - 1 + HISTORY) % HISTORY;
        return (1.0 - part) * history[a] + part * history[b];
    endfunction

    always @(posedge tick) begin : source
        real now, sum;
        now = $realtime;
        sum = 0.0;
        for (int n = 0; n < tones; n++)
            sum += tone_amp[n] * $sin(2.0 * PI * tone_mhz[n] * 1e-3 * now);
        if (pulse_amp != 0.0)
            sum += pulse_amp * $exp(-0.5 * ((now - pulse_center_ns) / pulse_sigma_ns) ** 2);
        tx = sum;
        newest = (newest + 1) % HISTORY;
        history[newest] = tx;
        sum = 0.0;
        for (int n = 0; n < paths; n++)
            sum += path_gm[n] * delayed_tx(path_delay_ns[n]);
        injected = sum;
    end

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------

    initial begin : run
        string target;
        int    file, stage;
        real   next_record;
        for (int i = 0; i < HISTORY; i++)
            history[i] = 0.0;
        read_setup();
        if (!$value$plusargs("out=%s", target))
            $fatal(1, "model bench: no +out=FILE");
        file = $fopen(target, "w");
        if (file == 0)
            $fatal(1, "model bench: cannot write %s", target);
        apply(0);
        stage = 1;
        next_record = 0.0;
        fork
            #(reset_ns) rstn = 1'b1;
        join_none
        while ($realtime < stop_ns) begin
            @(negedge tick);
            if (stage < stages && $realtime >= stage_start_ns[stage]) begin
                apply(stage);
                stage++;
            end
            if ($realtime >= next_record - 1e-6) begin
                $fdisplay(file, "%.4f %.9e %.9e %.9e", $realtime, tx, out, reference);
                next_record += record_ns;
            end
        end
        $fclose(file);
        $display("model bench: %0d stages to %.1f ns", stages, stop_ns);
        $finish;
    end

endmodule
