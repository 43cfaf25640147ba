// ===========================================================================
// fultap_model.sv    Real-number model of the canceller and code picker
// ===========================================================================
`timescale 1ns/1ps

module fultap_model #(
    parameter int TAPS       = 4,
    parameter int DELAYS     = 5,
    parameter int FULL_SCALE = 31,
    parameter int MAX_PATHS  = 4,
    parameter int MAX_POINTS = 200
);

    localparam real PI = 3.14159265358979;

    // -----------------------------------------------------------------------
    // Parameters from the same-corner tap characterisation
    // -----------------------------------------------------------------------
    // tap_gain[k], tap_delay_ns[k]: full-scale (code +31, trim 8) response at
    // delay code k, magnitude in V/V and latency from TX to OUT.

    real tap_gain     [0:DELAYS-1];
    real tap_delay_ns [0:DELAYS-1];
    int  trim_code    [0:TAPS-1];

    // bench channel, in units of the code-0 full-scale gain and ns after its latency
    int  paths;
    real path_gain     [0:MAX_PATHS-1];
    real path_delay_ns [0:MAX_PATHS-1];

    // frequency grid of the fit
    int  points;
    real grid_mhz [0:MAX_POINTS-1];

    // picked setting
    int  delay_code  [0:TAPS-1];
    int  weight_code [0:TAPS-1];

    // -----------------------------------------------------------------------
    // Trim law
    // -----------------------------------------------------------------------
    // Sampling capacitance Cs0 + t Cu against a constant K = Cs0 + 15 Cu with
    // Cu = Cs0/45, so the gain is linear in the trim code.

    function automatic real trim_factor(input int code);
        return (45.0 + code) / 53.0;
    endfunction

    // -----------------------------------------------------------------------
    // Responses
    // -----------------------------------------------------------------------

    function automatic real channel_re(input real f_mhz);
        real sum = 0.0;
        for (int i = 0; i < paths; i++)
            sum += path_gain[i] * tap_gain[0]
                   * $cos(2.0 * PI * f_mhz * 1e-3 * (tap_delay_ns[0] + path_delay_ns[i]));
        return sum;
    endfunction

    function automatic real channel_im(input real f_mhz);
        real sum = 0.0;
        for (int i = 0; i < paths; i++)
            sum -= path_gain[i] * tap_gain[0]
                   * $sin(2.0 * PI * f_mhz * 1e-3 * (tap_delay_ns[0] + path_delay_ns[i]));
        return sum;
    endfunction

    // one tap at full scale: G_k exp(-j w tau_k), scaled by its trim
    function automatic real tap_re(input int tap, input int k, input real f_mhz);
        return tap_gain[k] * trim_factor(trim_code[tap]) / trim_factor(8)
               * $cos(2.0 * PI * f_mhz * 1e-3 * tap_delay_ns[k]);
    endfunction

    function automatic real tap_im(input int tap, input int k, input real f_mhz);
        return -tap_gain[k] * trim_factor(trim_code[tap]) / trim_factor(8)
               * $sin(2.0 * PI * f_mhz * 1e-3 * tap_delay_ns[k]);
    endfunction

    // the taps add to the channel at the summing node: residual H + sum of
    // w_t / 31 * T_t, over |H|, in dB of cancellation
    function automatic real cancellation_db(input real f_mhz);
        real h_re, h_im, r_re, r_im;
        h_re = channel_re(f_mhz);
        h_im = channel_im(f_mhz);
        r_re = h_re;
        r_im = h_im;
        for (int t = 0; t < TAPS; t++) begin
            r_re += weight_code[t] * tap_re(t, delay_code[t], f_mhz) / FULL_SCALE;
            r_im += weight_code[t] * tap_im(t, delay_code[t], f_mhz) / FULL_SCALE;
        end
        if (r_re * r_re + r_im * r_im < 1e-30)
            return 200.0;
        return 10.0 * $log10((h_re * h_re + h_im * h_im) / (r_re * r_re + r_im * r_im));
    endfunction

    function automatic real worst_cancellation_db(input real f_low_mhz, input real f_high_mhz);
        real worst = 1e9;
        for (int n = 0; n < points; n++)
            if (grid_mhz[n] >= f_low_mhz - 1e-9 && grid_mhz[n] <= f_high_mhz + 1e-9) begin
                real c = cancellation_db(grid_mhz[n]);
                if (c < worst)
                    worst = c;
            end
        return worst;
    endfunction

    // -----------------------------------------------------------------------
    // Least squares over the grid
    // -----------------------------------------------------------------------
    // Normal equations M x = b with M_ij = sum Re(A_i conj A_j) and
    // b_i = -sum Re(H conj A_i), solved by Gaussian elimination with pivoting.

    real weight_real [0:TAPS-1];

    function automatic void solve_weights(input real f_high_mhz);
        real m [0:TAPS-1][0:TAPS];
        for (int i = 0; i < TAPS; i++)
            for (int j = 0; j <= TAPS; j++)
                m[i][j] = 0.0;

        for (int n = 0; n < points; n++) begin
            real f = grid_mhz[n];
            if (f > f_high_mhz + 1e-9)
                continue;
            for (int i = 0; i < TAPS; i++) begin
                real ai_re = tap_re(i, delay_code[i], f);
                real ai_im = tap_im(i, delay_code[i], f);
                for (int j = 0; j < TAPS; j++)
                    m[i][j] += ai_re * tap_re(j, delay_code[j], f) + ai_im * tap_im(j, delay_code[j], f);
                m[i][TAPS] -= channel_re(f) * ai_re + channel_im(f) * ai_im;
            end
        end

        for (int col = 0; col < TAPS; col++) begin
            int pivot = col;
            for (int row = col + 1; row < TAPS; row++)
                if ((m[row][col] < 0 ? -m[row][col] : m[row][col]) > (m[pivot][col] < 0 ? -m[pivot][col] : m[pivot][col]))
                    pivot = row;
            for (int j = 0; j <= TAPS; j++) begin
                real swap = m[col][j];
                m[col][j] = m[pivot][j];
                m[pivot][j] = swap;
            end
            for (int row = 0; row < TAPS; row++)
                if (row != col && m[col][col] != 0.0) begin
                    real factor = m[row][col] / m[col][col];
                    for (int j = col; j <= TAPS; j++)
                        m[row][j] -= factor * m[col][j];
                end
        end

        for (int i = 0; i < TAPS; i++)
            weight_real[i] = (m[i][i] != 0.0) ? m[i][TAPS] / m[i][i] : 0.0;
    endfunction

    function automatic int clamp_code(input int code);
        if (code > FULL_SCALE)  return FULL_SCALE;
        if (code < -FULL_SCALE) return -FULL_SCALE;
        return code;
    endfunction

    // -----------------------------------------------------------------------
    // Code picker
    // -----------------------------------------------------------------------
    // For each set of four distinct delay codes, least squares gives real
    // weights; the integer codes within one step of them that keep the
    // largest worst-band cancellation are taken.

    real best_db;

    task automatic pick(input real f_high_mhz);
        int best_delay [0:TAPS-1];
        int best_weight[0:TAPS-1];
        int base       [0:TAPS-1];
        best_db = -1e9;

        for (int skipped = 0; skipped < DELAYS; skipped++) begin
            int t = 0;
            for (int k = 0; k < DELAYS; k++)
                if (k != skipped && t < TAPS) begin
                    delay_code[t] = k;
                    t++;
                end
            solve_weights(f_high_mhz);
            for (int i = 0; i < TAPS; i++)
                base[i] = clamp_code($rtoi(weight_real[i] * FULL_SCALE + (weight_real[i] >= 0 ? 0.5 : -0.5)));

            for (int step = 0; step < 81; step++) begin
                int rest = step;
                real db;
                for (int i = 0; i < TAPS; i++) begin
                    weight_code[i] = clamp_code(base[i] + rest % 3 - 1);
                    rest = rest / 3;
                end
                db = worst_cancellation_db(0.0, f_high_mhz);
                if (db > best_db) begin
                    best_db = db;
                    for (int i = 0; i < TAPS; i++) begin
                        best_delay[i]  = delay_code[i];
                        best_weight[i] = weight_code[i];
                    end
                end
            end
        end

        for (int i = 0; i < TAPS; i++) begin
            delay_code[i]  = best_delay[i];
            weight_code[i] = best_weight[i];
        end
    endtask

endmodule
