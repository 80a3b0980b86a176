// Model runner over a list of operating points

`include "model_params.svh"

module model_run;

    logic band, en;
    real  pin_dbm, vddpa_v, pout_dbm, idc_ma;

    eskdualbandpa_model #(`ESKDUALBANDPA_PARAMS) model (.*);

    // Read "band en pin_dbm vddpa_v" lines and print each result
    initial begin
        string path;
        int file, count, band_value, en_value, fields;
        count = 0;
        if (!$value$plusargs("points=%s", path)) $fatal(1, "model_run: give the operating points as +points=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model_run: cannot open %s", path);
        forever begin
            fields = $fscanf(file, "%d %d %f %f", band_value, en_value, pin_dbm, vddpa_v);
            if (fields != 4) break;
            band = band_value[0];
            en = en_value[0];
            #1;
            $display("point band %0d en %0d pin_dbm %.3f vddpa_v %.4f pout_dbm %.4f idc_ma %.4f",
                     band_value, en_value, pin_dbm, vddpa_v, pout_dbm, idc_ma);
            count++;
        end
        if (!$feof(file)) $fatal(1, "model_run: unreadable line after %0d points in %s", count, path);
        if (count == 0) $fatal(1, "model_run: no operating points in %s", path);
        $finish;
    end

endmodule
