// ===========================================================================
// fultap_pick.sv    Least-squares tap code picker on model responses
// ===========================================================================
`timescale 1ns/1ps

module fultap_pick #(
    parameter int TAPS       = 4,
    parameter int DELAYS     = 5,
    parameter int FULL_SCALE = 31,
    parameter int MAX_POINTS = 200
);

    // -----------------------------------------------------------------------
    // Responses from the time-domain model
    // -----------------------------------------------------------------------
    // tap_re/im[k][n]: one tap at full scale and trim 8, delay code k, at
    // grid point n; channel_re/im[n]: the bench channel alone; gm_ratio[c]:
    // the DAC's transconductance at code c over that at full scale.

    int  points;
    real grid_mhz   [0:MAX_POINTS-1];
    real tap_re     [0:DELAYS-1][0:MAX_POINTS-1];
    real tap_im     [0:DELAYS-1][0:MAX_POINTS-1];
    real channel_re [0:MAX_POINTS-1];
    real channel_im [0:MAX_POINTS-1];
    real gm_ratio   [-FULL_SCALE:FULL_SCALE];

    // picked setting
    int  delay_code  [0:TAPS-1];
    int  weight_code [0:TAPS-1];

    // -----------------------------------------------------------------------
    // Cancellation
    // -----------------------------------------------------------------------
    // residual H + sum of gm(w_t)/gm(31) T_k, over |H|, in dB

    function automatic real cancellation_db(input int n);
        real r_re, r_im;
        r_re = channel_re[n];
        r_im = channel_im[n];
        for (int t = 0; t < TAPS; t++) begin
            r_re += gm_ratio[weight_code[t]] * tap_re[delay_code[t]][n];
            r_im += gm_ratio[weight_code[t]] * tap_im[delay_code[t]][n];
        end
        if (r_re * r_re + r_im * r_im < 1e-30)
            return 200.0;
        return 10.0 * $log10((channel_re[n] ** 2 + channel_im[n] ** 2) / (r_re * r_re + r_im * r_im));
    endfunction

    function automatic real worst_cancellation_db(input real f_high_mhz);
        real worst = 1e9;
        for (int n = 0; n < points; n++)
            if (grid_mhz[n] <= f_high_mhz + 1e-9) begin
                real c = cancellation_db(n);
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
            if (grid_mhz[n] > f_high_mhz + 1e-9)
                continue;
            for (int i = 0; i < TAPS; i++) begin
                real ai_re = tap_re[delay_code[i]][n];
                real ai_im = tap_im[delay_code[i]][n];
                for (int j = 0; j < TAPS; j++)
                    m[i][j] += ai_re * tap_re[delay_code[j]][n] + ai_im * tap_im[delay_code[j]][n];
                m[i][TAPS] -= channel_re[n] * ai_re + channel_im[n] * ai_im;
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
                db = worst_cancellation_db(f_high_mhz);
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
