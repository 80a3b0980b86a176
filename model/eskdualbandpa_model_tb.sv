// eskdualbandpa model testbench

module eskdualbandpa_model_tb;

    localparam real NO_CARRIER_DBM = -200.0;
    localparam real IDLE_MA = 0.25;

    int failures = 0;

    task automatic check(string name, real value, real expected, real tolerance);
        // A NaN fails too, since every comparison with it is false
        if (!(value - expected <= tolerance && expected - value <= tolerance)) begin
            $display("FAIL %s: %g, expected %g within %g", name, value, expected, tolerance);
            failures++;
        end else begin
            $display("pass %s: %g", name, value);
        end
    endtask

    // Linear switch, the 1.8 GHz band the 900 MHz band scaled in frequency
    // Doubling the carrier and halving C_sh leaves every term of the drain equations unchanged, so
    // the two bands differ only by their loss, 3 dB apart.
    logic band, en;
    real pin_dbm, vddpa_v, pout_dbm, idc_ma;
    eskdualbandpa_model #(
        .RON_OHM(2.0), .ISAT_MA(1e9), .IDLE_MA(IDLE_MA),
        .FREQ_HZ('{1e9, 2e9}), .CSH_PF('{4.0, 2.0}), .DUTY('{0.5, 0.5}),
        .THRESHOLD_DBM('{-20.0, -15.0}), .RDC_OHM('{0.5, 0.5}), .LOSS_DB('{1.0, 4.0}),
        .ZRE_OHM('{'{15.0, 30.0, 30.0, 20.0, 15.0, 10.0, 8.0, 8.0, 8.0, 8.0, 8.0, 8.0},
                   '{15.0, 30.0, 30.0, 20.0, 15.0, 10.0, 8.0, 8.0, 8.0, 8.0, 8.0, 8.0}}),
        .ZIM_OHM('{'{20.0, 40.0, 60.0, 80.0, 100.0, 120.0, 140.0, 160.0, 180.0, 200.0, 220.0, 240.0},
                   '{20.0, 40.0, 60.0, 80.0, 100.0, 120.0, 140.0, 160.0, 180.0, 200.0, 220.0, 240.0}})
    ) linear (.*);

    // Switch always on: the drain sits on the divider of Ron and the feed, idc = vddpa / (Ron + Rdc)
    real on_pout_dbm, on_idc_ma;
    eskdualbandpa_model #(
        .RON_OHM(2.0), .ISAT_MA(1e9), .DUTY('{1.0, 1.0}), .RDC_OHM('{0.5, 0.5}),
        .THRESHOLD_DBM('{-20.0, -20.0})
    ) always_on (.band(1'b0), .en(1'b1), .pin_dbm(0.0), .vddpa_v(1.8), .pout_dbm(on_pout_dbm), .idc_ma(on_idc_ma));

    // Saturated switch always on, 78 mA from 0.189 V: the drain at 0.15 V is 0.75 Ron Isat, so
    // i = (0.15 / Ron) (1 + lambda 0.15) / (1 + 0.75^2)^(1/2) = 75 mA x 1.3 / 1.25, and 0.5 ohm of feed
    // drops the other 39 mV
    real saturated_pout_dbm, saturated_idc_ma;
    eskdualbandpa_model #(
        .RON_OHM(2.0), .ISAT_MA(100.0), .KNEE(2.0), .LAMBDA_PER_V(2.0), .DUTY('{1.0, 1.0}),
        .RDC_OHM('{0.5, 0.5}), .THRESHOLD_DBM('{-20.0, -20.0})
    ) saturated (.band(1'b0), .en(1'b1), .pin_dbm(0.0), .vddpa_v(0.189), .pout_dbm(saturated_pout_dbm),
                 .idc_ma(saturated_idc_ma));

    // C3 through R3 with the harmonics shorted, so the drain holds only its carrier. There the branch
    // is a conductance G3 = w C3 x / (1 + x^2), x = w C3 R3, beside C3 / (1 + x^2). The twin instance
    // carries that equivalent in C_sh and in the network, so it delivers the same drain voltage, and
    // the branch's Pout is the twin's times Re Y1 / (Re Y1 + G3).
    localparam real W = 2.0 * 3.141592653589793 * 1e9;
    localparam real X3 = W * 2.5e-12 * 4.0;
    localparam real G3 = W * 2.5e-12 * X3 / (1.0 + X3 ** 2);
    localparam real Y1_RE = 15.0 / 625.0, Y1_IM = -20.0 / 625.0;
    localparam real Y1_MAG = (Y1_RE + G3) ** 2 + Y1_IM ** 2;
    real branch_pout_dbm, branch_idc_ma, twin_pout_dbm, twin_idc_ma;
    eskdualbandpa_model #(
        .RON_OHM(2.0), .ISAT_MA(1e9), .C3_PF(2.5), .R3_OHM(4.0), .FREQ_HZ('{1e9, 2e9}), .CSH_PF('{4.0, 2.0}),
        .DUTY('{0.5, 0.5}), .THRESHOLD_DBM('{-20.0, -20.0}), .RDC_OHM('{0.5, 0.5}), .LOSS_DB('{0.0, 0.0}),
        .ZRE_OHM('{'{15.0, 1e-6, 1e-6, 1e-6, 1e-6, 1e-6, 1e-6, 1e-6, 1e-6, 1e-6, 1e-6, 1e-6}, '{default: 50.0}}),
        .ZIM_OHM('{'{20.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0}, '{default: 0.0}})
    ) branch (.band(1'b0), .en(1'b1), .pin_dbm(0.0), .vddpa_v(1.8), .pout_dbm(branch_pout_dbm),
              .idc_ma(branch_idc_ma));
    eskdualbandpa_model #(
        .RON_OHM(2.0), .ISAT_MA(1e9), .FREQ_HZ('{1e9, 2e9}), .CSH_PF('{1.5 + 2.5 / (1.0 + X3 ** 2), 2.0}),
        .DUTY('{0.5, 0.5}), .THRESHOLD_DBM('{-20.0, -20.0}), .RDC_OHM('{0.5, 0.5}), .LOSS_DB('{0.0, 0.0}),
        .ZRE_OHM('{'{(Y1_RE + G3) / Y1_MAG, 1e-6, 1e-6, 1e-6, 1e-6, 1e-6, 1e-6, 1e-6, 1e-6, 1e-6, 1e-6, 1e-6},
                   '{default: 50.0}}),
        .ZIM_OHM('{'{-Y1_IM / Y1_MAG, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0}, '{default: 0.0}})
    ) twin (.band(1'b0), .en(1'b1), .pin_dbm(0.0), .vddpa_v(1.8), .pout_dbm(twin_pout_dbm),
            .idc_ma(twin_idc_ma));

    // Sokal's ideal Class-E at R = 10 ohm, 1 GHz and 1 V: lossless switch, load R (1 + j1.1525) open at the
    // harmonics, C_sh = 0.1836 / (omega R) = 2.922 pF, so Pout = 0.5768 V^2 / R = 17.61 dBm
    real ideal_pout_dbm, ideal_idc_ma;
    eskdualbandpa_model #(
        .RON_OHM(1e-3), .ISAT_MA(1e9), .FREQ_HZ('{1e9, 2e9}), .CSH_PF('{2.922, 2.922}), .DUTY('{0.5, 0.5}),
        .THRESHOLD_DBM('{-20.0, -20.0}), .RDC_OHM('{1e-3, 1e-3}), .LOSS_DB('{0.0, 0.0}),
        .ZRE_OHM('{'{10.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0}, '{10.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0}}),
        .ZIM_OHM('{'{11.525, 1e6, 1e6, 1e6, 1e6, 1e6, 1e6, 1e6, 1e6, 1e6, 1e6, 1e6}, '{11.525, 1e6, 1e6, 1e6, 1e6, 1e6, 1e6, 1e6, 1e6, 1e6, 1e6, 1e6}})
    ) ideal (.band(1'b0), .en(1'b1), .pin_dbm(0.0), .vddpa_v(1.0), .pout_dbm(ideal_pout_dbm), .idc_ma(ideal_idc_ma));

    initial begin
        real base_dbm, base_ma;

        // Scale Pout with the square of vddpa
        band = 0; en = 1; pin_dbm = 0.0; vddpa_v = 1.0;
        #1 base_dbm = pout_dbm; base_ma = idc_ma;
        check("carrier at 1.0 V", base_dbm > NO_CARRIER_DBM ? 1.0 : 0.0, 1.0, 0.0);
        vddpa_v = 2.0;
        #1 check("Pout from 1.0 V to 2.0 V, dB", pout_dbm - base_dbm, 20.0 * $log10(2.0), 1e-6);
        check("idc from 1.0 V to 2.0 V, ratio", idc_ma / base_ma, 2.0, 1e-9);

        // Select the band
        vddpa_v = 1.8;
        #1 base_dbm = pout_dbm; base_ma = idc_ma;
        band = 1;
        #1 check("Pout of band high against band low, dB", pout_dbm - base_dbm, -3.0, 1e-6);
        check("idc of band high against band low, ratio", idc_ma / base_ma, 1.0, 1e-9);

        // Disable
        en = 0;
        #1 check("Pout with en low", pout_dbm, NO_CARRIER_DBM, 0.0);
        check("idc with en low", idc_ma, IDLE_MA, 0.0);

        // Drive under and over each band's threshold
        en = 1; band = 0; pin_dbm = -20.01;
        #1 check("Pout under the 900 MHz threshold", pout_dbm, NO_CARRIER_DBM, 0.0);
        check("idc under the 900 MHz threshold", idc_ma, IDLE_MA, 0.0);
        pin_dbm = -19.99;
        #1 check("carrier over the 900 MHz threshold", pout_dbm > NO_CARRIER_DBM ? 1.0 : 0.0, 1.0, 0.0);
        band = 1; pin_dbm = -15.01;
        #1 check("Pout under the 1.8 GHz threshold", pout_dbm, NO_CARRIER_DBM, 0.0);
        pin_dbm = -14.99;
        #1 check("carrier over the 1.8 GHz threshold", pout_dbm > NO_CARRIER_DBM ? 1.0 : 0.0, 1.0, 0.0);

        // Hold the switch on
        check("idc with the switch always on, mA", on_idc_ma, 1.8 / 2.5 * 1e3, 1e-6);
        check("idc with a saturated switch always on, mA", saturated_idc_ma, 78.0, 1e-3);

        // Load the drain with C3 through R3
        check("Pout with C3 through R3 against its equivalent, dB", branch_pout_dbm - twin_pout_dbm,
              10.0 * $log10(Y1_RE / (Y1_RE + G3)), 1e-4);
        check("idc with C3 through R3 against its equivalent, ratio", branch_idc_ma / twin_idc_ma, 1.0, 1e-6);

        // Compare with Sokal's ideal Class-E, which the twelve harmonics reach within 0.05 dB and 2%
        check("Pout of the ideal Class-E stage, dBm", ideal_pout_dbm, 10.0 * $log10(0.5768 / 10.0 / 1e-3), 0.05);
        check("drain efficiency of the ideal Class-E stage", 0.5768 / 10.0 / (ideal_idc_ma * 1e-3), 1.0, 0.02);

        if (failures != 0) $fatal(1, "eskdualbandpa_model_tb: %0d checks failed", failures);
        $display("eskdualbandpa_model_tb: every check passed");
        $finish;
    end

endmodule
