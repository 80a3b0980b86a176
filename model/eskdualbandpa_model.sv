// eskdualbandpa real-number model

module eskdualbandpa_model #(
    parameter int  HARMONICS  = 12,
    parameter int  SAMPLES    = 256,
    parameter int  ITERATIONS = 40,

    // Power stack (pa_core)
    parameter real RON_OHM      = 3.0,
    parameter real ISAT_MA      = 150.0,
    parameter real KNEE         = 2.0,
    parameter real LAMBDA_PER_V = 0.0,
    parameter real IDLE_MA      = 0.0,

    // C3 through M3's on-resistance, a part of CSH_PF[0], since M3 is on in the 900 MHz band only
    parameter real C3_PF  = 0.0,
    parameter real R3_OHM = 0.0,

    // Each band, index 0 for 900 MHz (band low, M3 on) and 1 for 1.8 GHz
    parameter real FREQ_HZ       [2] = '{0.9e9, 1.8e9},
    parameter real CSH_PF        [2] = '{4.0, 2.0},
    parameter real DUTY          [2] = '{0.5, 0.5},
    parameter real THRESHOLD_DBM [2] = '{-10.0, -10.0},
    parameter real RDC_OHM       [2] = '{0.5, 0.5},
    parameter real LOSS_DB       [2] = '{1.0, 1.0},
    parameter real ZRE_OHM [2][HARMONICS] = '{default: '{default: 50.0}},
    parameter real ZIM_OHM [2][HARMONICS] = '{default: '{default: 0.0}}
) (
    input  logic band,
    input  logic en,
    input  real  pin_dbm,
    input  real  vddpa_v,
    output real  pout_dbm,
    output real  idc_ma
);

    localparam int  SIZE = 2 * HARMONICS + 1;
    localparam real PI = 3.141592653589793;
    localparam real NO_CARRIER_DBM = -200.0;

    // Complex helpers
    function automatic real mul_re(real a_re, real a_im, real b_re, real b_im);
        return a_re * b_re - a_im * b_im;
    endfunction

    function automatic real mul_im(real a_re, real a_im, real b_re, real b_im);
        return a_re * b_im + a_im * b_re;
    endfunction

    // Switch law of the stack, i = (v / Ron) (1 + lambda v) / (1 + (v / (Ron Isat))^n)^(1/n), as a secant conductance
    function automatic real switch_conductance(real v);
        real magnitude = v < 0.0 ? -v : v;
        return (1.0 + LAMBDA_PER_V * magnitude) / RON_OHM
               / (1.0 + (magnitude / (RON_OHM * ISAT_MA * 1e-3)) ** KNEE) ** (1.0 / KNEE);
    endfunction

    // Solve A x = b in place by Gaussian elimination with partial pivoting
    function automatic void complex_solve(inout real a_re[SIZE][SIZE], inout real a_im[SIZE][SIZE],
                                          inout real b_re[SIZE], inout real b_im[SIZE]);
        /*verilator no_inline_task*/
        for (int col = 0; col < SIZE; col++) begin
            int pivot = col;
            real best = 0.0;
            for (int row = col; row < SIZE; row++)
                if (a_re[row][col] ** 2 + a_im[row][col] ** 2 > best) begin
                    best = a_re[row][col] ** 2 + a_im[row][col] ** 2;
                    pivot = row;
                end
            for (int j = 0; j < SIZE; j++) begin
                real t_re = a_re[col][j], t_im = a_im[col][j];
                a_re[col][j] = a_re[pivot][j];  a_im[col][j] = a_im[pivot][j];
                a_re[pivot][j] = t_re;          a_im[pivot][j] = t_im;
            end
            begin
                real t_re = b_re[col], t_im = b_im[col];
                b_re[col] = b_re[pivot];  b_im[col] = b_im[pivot];
                b_re[pivot] = t_re;       b_im[pivot] = t_im;
            end
            for (int row = col + 1; row < SIZE; row++) begin
                real den = a_re[col][col] ** 2 + a_im[col][col] ** 2;
                real f_re = (a_re[row][col] * a_re[col][col] + a_im[row][col] * a_im[col][col]) / den;
                real f_im = (a_im[row][col] * a_re[col][col] - a_re[row][col] * a_im[col][col]) / den;
                for (int j = col; j < SIZE; j++) begin
                    a_re[row][j] -= mul_re(f_re, f_im, a_re[col][j], a_im[col][j]);
                    a_im[row][j] -= mul_im(f_re, f_im, a_re[col][j], a_im[col][j]);
                end
                b_re[row] -= mul_re(f_re, f_im, b_re[col], b_im[col]);
                b_im[row] -= mul_im(f_re, f_im, b_re[col], b_im[col]);
            end
        end
        for (int row = SIZE - 1; row >= 0; row--) begin
            real s_re = b_re[row], s_im = b_im[row], den;
            for (int j = row + 1; j < SIZE; j++) begin
                s_re -= mul_re(a_re[row][j], a_im[row][j], b_re[j], b_im[j]);
                s_im -= mul_im(a_re[row][j], a_im[row][j], b_re[j], b_im[j]);
            end
            den = a_re[row][row] ** 2 + a_im[row][row] ** 2;
            b_re[row] = (s_re * a_re[row][row] + s_im * a_im[row][row]) / den;
            b_im[row] = (s_im * a_re[row][row] - s_re * a_im[row][row]) / den;
        end
    endfunction

    // Class-E drain in periodic steady state
    // The switch (conductance g(t), on for DUTY of the period from t = 0), the shunt admittance S(k) and the
    // network's admittance Y(k w) at each harmonic k meet at the drain, fed from vddpa through RDC:
    //   sum_m G(k-m) V(m) + (S(k) + Y(k)) V(k) = Y(0) vddpa d(k)
    //   S(k) = j k w (Csh - C3) + j k w C3 / (1 + j k w C3 R3) at 900 MHz, j k w Csh at 1.8 GHz
    // g(t) follows the stack's switch law, so the conductance is relaxed over ITERATIONS solves.
    function automatic void class_e(input int b, input real vdd, output real p1_w, output real idc_a);
        /*verilator no_inline_task*/
        real y_re[SIZE], y_im[SIZE], s_re[SIZE], s_im[SIZE];
        real on[SAMPLES], g[SAMPLES], cosine[SAMPLES], sine[SAMPLES];
        real g_re[4 * HARMONICS + 1], g_im[4 * HARMONICS + 1];
        real a_re[SIZE][SIZE], a_im[SIZE][SIZE], v_re[SIZE], v_im[SIZE];
        real omega = 2.0 * PI * FREQ_HZ[b];
        real csh = CSH_PF[b] * 1e-12;

        // Take the network's admittance, conjugate at negative harmonics
        for (int k = 1; k <= HARMONICS; k++) begin
            real mag = ZRE_OHM[b][k - 1] ** 2 + ZIM_OHM[b][k - 1] ** 2;
            y_re[HARMONICS + k] = ZRE_OHM[b][k - 1] / mag;
            y_im[HARMONICS + k] = -ZIM_OHM[b][k - 1] / mag;
            y_re[HARMONICS - k] = y_re[HARMONICS + k];
            y_im[HARMONICS - k] = -y_im[HARMONICS + k];
        end
        y_re[HARMONICS] = 1.0 / RDC_OHM[b];
        y_im[HARMONICS] = 0.0;

        // Take the shunt admittance, with C3's branch in the band where M3 is on
        for (int k = -HARMONICS; k <= HARMONICS; k++) begin
            real c3 = b == 0 ? C3_PF * 1e-12 : 0.0;
            real x3 = k * omega * c3 * R3_OHM;
            s_re[HARMONICS + k] = k * omega * c3 * x3 / (1.0 + x3 ** 2);
            s_im[HARMONICS + k] = k * omega * (csh - c3) + k * omega * c3 / (1.0 + x3 ** 2);
        end

        // Sample the switching function, each sample weighted by its time on
        for (int i = 0; i < SAMPLES; i++) begin
            real part = DUTY[b] * SAMPLES - i;
            on[i] = part > 1.0 ? 1.0 : (part < 0.0 ? 0.0 : part);
            g[i] = on[i] / RON_OHM;
            cosine[i] = $cos(2.0 * PI * i / SAMPLES);
            sine[i] = $sin(2.0 * PI * i / SAMPLES);
        end

        for (int iteration = 0; iteration < ITERATIONS; iteration++) begin
            // Transform the conductance
            for (int n = -2 * HARMONICS; n <= 2 * HARMONICS; n++) begin
                real sum_re = 0.0, sum_im = 0.0;
                for (int i = 0; i < SAMPLES; i++) begin
                    int phase = ((n * i) % SAMPLES + SAMPLES) % SAMPLES;
                    sum_re += g[i] * cosine[phase];
                    sum_im -= g[i] * sine[phase];
                end
                g_re[n + 2 * HARMONICS] = sum_re / SAMPLES;
                g_im[n + 2 * HARMONICS] = sum_im / SAMPLES;
            end

            // Fill the drain equations
            for (int k = -HARMONICS; k <= HARMONICS; k++) begin
                for (int m = -HARMONICS; m <= HARMONICS; m++) begin
                    a_re[k + HARMONICS][m + HARMONICS] = g_re[k - m + 2 * HARMONICS];
                    a_im[k + HARMONICS][m + HARMONICS] = g_im[k - m + 2 * HARMONICS];
                end
                a_re[k + HARMONICS][k + HARMONICS] += y_re[k + HARMONICS] + s_re[k + HARMONICS];
                a_im[k + HARMONICS][k + HARMONICS] += y_im[k + HARMONICS] + s_im[k + HARMONICS];
                v_re[k + HARMONICS] = 0.0;
                v_im[k + HARMONICS] = 0.0;
            end
            v_re[HARMONICS] = y_re[HARMONICS] * vdd;
            complex_solve(a_re, a_im, v_re, v_im);

            // Relax the conductance towards the switch law at the new drain voltage
            for (int i = 0; i < SAMPLES; i++) begin
                real v = v_re[HARMONICS];
                for (int k = 1; k <= HARMONICS; k++) begin
                    int phase = (k * i) % SAMPLES;
                    v += 2.0 * (v_re[HARMONICS + k] * cosine[phase] - v_im[HARMONICS + k] * sine[phase]);
                end
                g[i] = 0.5 * g[i] + 0.5 * on[i] * switch_conductance(v);
            end
        end

        // Fundamental into the network and the supply current
        p1_w = 2.0 * (v_re[HARMONICS + 1] ** 2 + v_im[HARMONICS + 1] ** 2) * y_re[HARMONICS + 1];
        idc_a = y_re[HARMONICS] * (vdd - v_re[HARMONICS]);
    endfunction

    // Map the pins to Pout and the stage's current
    always_comb begin : pins
        automatic int b = band ? 1 : 0;
        automatic real p1_w = 0.0, idc_a = 0.0;
        if (!en || pin_dbm < THRESHOLD_DBM[b]) begin
            pout_dbm = NO_CARRIER_DBM;
            idc_ma = IDLE_MA;
        end else begin
            class_e(b, vddpa_v, p1_w, idc_a);
            pout_dbm = 10.0 * $log10(p1_w / 1e-3) - LOSS_DB[b];
            idc_ma = idc_a * 1e3;
        end
    end

endmodule
