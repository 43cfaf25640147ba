// ===========================================================================
// fultap_dac_model.sv    Signed transconductor DAC, real-valued
// ===========================================================================
`timescale 1ns/100fs

module fultap_dac_model (
    input  int  code,
    input  real hold,
    output real current
);

    // transconductance per code -31 to +31, from the DAC alone
    real gm [-31:31];

    initial begin : parameters
        string path, word;
        int    file, c, seen;
        real   value;
        seen = 0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "DAC model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "DAC model: cannot open %s", path);
        while ($fscanf(file, "%s", word) == 1) begin
            if (word == "gm") begin
                if ($fscanf(file, "%d %f", c, value) != 2 || c < -31 || c > 31)
                    $fatal(1, "DAC model: bad gm line");
                gm[c] = value;
                seen++;
            end else
                void'($fgets(word, file));
        end
        $fclose(file);
        if (seen != 63)
            $fatal(1, "DAC model: needs 63 gm lines");
    end

    always @(code or hold) current = gm[code] * hold;

endmodule
