// ===========================================================================
// fultap_pick_run.sv    Picks the tap codes for one channel
// ===========================================================================
`timescale 1ns/1ps

module fultap_pick_run;

    fultap_pick pick ();

    // -----------------------------------------------------------------------
    // Response file
    // -----------------------------------------------------------------------
    // point N F_MHZ RE IM | tap K N RE IM | gm CODE RATIO | fit F_HIGH_MHZ

    task automatic read_responses(output real fit_mhz);
        string path, word;
        int    file, k, n, taps_seen, gm_seen;
        real   a, b, c;
        taps_seen = 0;
        gm_seen   = 0;
        fit_mhz   = 10.0;
        pick.points = 0;
        if (!$value$plusargs("responses=%s", path))
            $fatal(1, "picker: no +responses=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "picker: cannot open %s", path);
        while ($fscanf(file, "%s", word) == 1) begin
            if (word == "point") begin
                if ($fscanf(file, "%d %f %f %f", n, a, b, c) != 4 || n != pick.points || n >= pick.MAX_POINTS)
                    $fatal(1, "picker: bad point line");
                pick.grid_mhz[n]   = a;
                pick.channel_re[n] = b;
                pick.channel_im[n] = c;
                pick.points++;
            end else if (word == "tap") begin
                if ($fscanf(file, "%d %d %f %f", k, n, a, b) != 4 || k < 0 || k >= pick.DELAYS || n < 0 || n >= pick.points)
                    $fatal(1, "picker: bad tap line");
                pick.tap_re[k][n] = a;
                pick.tap_im[k][n] = b;
                taps_seen++;
            end else if (word == "gm") begin
                if ($fscanf(file, "%d %f", k, a) != 2 || k < -pick.FULL_SCALE || k > pick.FULL_SCALE)
                    $fatal(1, "picker: bad gm line");
                pick.gm_ratio[k] = a;
                gm_seen++;
            end else if (word == "fit") begin
                if ($fscanf(file, "%f", fit_mhz) != 1)
                    $fatal(1, "picker: bad fit line");
            end else
                $fatal(1, "picker: unknown word %s", word);
        end
        $fclose(file);
        if (pick.points == 0 || taps_seen != pick.DELAYS * pick.points || gm_seen != 2 * pick.FULL_SCALE + 1)
            $fatal(1, "picker: needs a grid, every delay code at every point and 63 gm ratios");
    endtask

    // -----------------------------------------------------------------------
    // Pick and report
    // -----------------------------------------------------------------------

    initial begin
        real fit_mhz;
        read_responses(fit_mhz);
        pick.pick(fit_mhz);
        for (int t = 0; t < pick.TAPS; t++)
            $display("tap %0d dsel %0d code %0d", t, pick.delay_code[t], pick.weight_code[t]);
        $display("cancel_fit_db = %0.3f", pick.best_db);
        $finish;
    end

endmodule
