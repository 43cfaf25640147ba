// ===========================================================================
// fultap_tia_model.sv    Transimpedance amplifier, second-order closed loop
// ===========================================================================
`timescale 1ns/100fs

module fultap_tia_model #(
    parameter real STEP_NS = 0.01
) (
    input  logic tick,
    input  real  current,
    output real  out
);

    localparam real PI = 3.14159265358979;

    // transimpedance, natural frequency and damping from the TIA's AC run
    real resistance;
    real natural_mhz;
    real zeta;

    // R w0^2 / (s^2 + 2 zeta w0 s + w0^2), bilinear at the model's step
    real a0, a1, a2, b0;
    real in_1 = 0.0, in_2 = 0.0, out_1 = 0.0, out_2 = 0.0;

    initial begin : parameters
        string path, word;
        int    file, seen;
        real   k, w0;
        seen = 0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "TIA model: no +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "TIA model: cannot open %s", path);
        while ($fscanf(file, "%s", word) == 1) begin
            if (word == "tia") begin
                if ($fscanf(file, "%f %f %f", resistance, natural_mhz, zeta) != 3 || natural_mhz <= 0.0 || zeta <= 0.0)
                    $fatal(1, "TIA model: bad tia line");
                seen++;
            end else
                void'($fgets(word, file));
        end
        $fclose(file);
        if (seen != 1)
            $fatal(1, "TIA model: needs one tia line");

        k  = 2.0 / STEP_NS;
        w0 = 2.0 * PI * natural_mhz * 1e-3;
        a0 = k * k + 2.0 * zeta * w0 * k + w0 * w0;
        a1 = 2.0 * w0 * w0 - 2.0 * k * k;
        a2 = k * k - 2.0 * zeta * w0 * k + w0 * w0;
        b0 = resistance * w0 * w0;
        out = 0.0;
    end

    always @(posedge tick) begin
        out   = (b0 * (current + 2.0 * in_1 + in_2) - a1 * out_1 - a2 * out_2) / a0;
        in_2  = in_1;
        in_1  = current;
        out_2 = out_1;
        out_1 = out;
    end

endmodule
