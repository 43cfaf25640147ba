// ===========================================================================
// fultap_model_run.sv    Runs the canceller model on one channel
// ===========================================================================
`timescale 1ns/1ps

module fultap_model_run;

    fultap_model model ();

    reg [8*256-1:0] path;
    reg [8*16-1:0]  word;
    int    file, count, index;
    real   value_a, value_b, fit_mhz, f_low, f_high, f_step;

    // -----------------------------------------------------------------------
    // Parameter file
    // -----------------------------------------------------------------------
    // tap K GAIN DELAY_NS | trim TAP CODE | path GAIN DELAY_NS | grid LOW HIGH STEP | fit HIGH

    task automatic fail(input string why);
        $display("model error: %s", why);
        $fatal(1);
    endtask

    task automatic read_parameters();
        int taps_seen = 0;
        if (!$value$plusargs("params=%s", path))
            fail("no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            fail("cannot open the parameter file");

        model.paths  = 0;
        model.points = 0;
        fit_mhz      = 10.0;
        for (int t = 0; t < model.TAPS; t++)
            model.trim_code[t] = 8;

        while (!$feof(file)) begin
            count = $fscanf(file, "%s", word);
            if (count != 1)
                break;
            if (word == "tap") begin
                if ($fscanf(file, "%d %f %f", index, value_a, value_b) != 3 || index < 0 || index >= model.DELAYS)
                    fail("bad tap line");
                model.tap_gain[index]     = value_a;
                model.tap_delay_ns[index] = value_b;
                taps_seen++;
            end else if (word == "trim") begin
                if ($fscanf(file, "%d %d", index, count) != 2 || index < 0 || index >= model.TAPS)
                    fail("bad trim line");
                model.trim_code[index] = count;
            end else if (word == "path") begin
                if ($fscanf(file, "%f %f", value_a, value_b) != 2 || model.paths >= model.MAX_PATHS)
                    fail("bad path line");
                model.path_gain[model.paths]     = value_a;
                model.path_delay_ns[model.paths] = value_b;
                model.paths++;
            end else if (word == "grid") begin
                if ($fscanf(file, "%f %f %f", f_low, f_high, f_step) != 3 || f_step <= 0.0)
                    fail("bad grid line");
                for (real f = f_low; f <= f_high + 1e-9 && model.points < model.MAX_POINTS; f += f_step) begin
                    model.grid_mhz[model.points] = f;
                    model.points++;
                end
            end else if (word == "fit") begin
                if ($fscanf(file, "%f", fit_mhz) != 1)
                    fail("bad fit line");
            end else
                fail("unknown word in the parameter file");
        end
        $fclose(file);

        if (taps_seen != model.DELAYS)
            fail("every delay code needs one tap line");
        if (model.paths == 0 || model.points == 0)
            fail("no channel path or no grid");
    endtask

    // -----------------------------------------------------------------------
    // Pick and report
    // -----------------------------------------------------------------------

    initial begin
        read_parameters();
        model.pick(fit_mhz);

        for (int t = 0; t < model.TAPS; t++)
            $display("tap %0d dsel %0d code %0d", t, model.delay_code[t], model.weight_code[t]);
        $display("cancel_fit_db = %0.3f", model.best_db);
        $display("cancel_5mhz_db = %0.3f", model.cancellation_db(5.0));
        $display("cancel_10mhz_db = %0.3f", model.worst_cancellation_db(0.0, 10.0));
        $display("cancel_20mhz_db = %0.3f", model.worst_cancellation_db(0.0, 20.0));
        $finish;
    end

endmodule
