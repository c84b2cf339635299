`timescale 1ns / 1ps

module luaten_records;
    import luaten_bias_law::*, luaten_rf_law::*, luaten_linearity_law::*;

    localparam real COLD = -40.0;
    localparam real HOT = 105.0;
    localparam real STEP = 5.0;

    string sets [2] = '{"cold", "hot"};
    string path;
    int file;
    logic [5:0] cold_code, hot_code;

    task automatic columns(input logic [5:0] code, input real celsius);
        $fwrite(file, ",%.4f,%.4f,%.4f,%.4f,%.4f",
                s21_at_codes_db(32.0, code, code, code, celsius), nf_at_codes_db(32.0, code, code, code, celsius),
                s21_band_min_db(code, code, code, celsius), ip1db_dbm(code, code, code, celsius),
                iip3_dbm(code, code, code, celsius));
    endtask

    initial begin
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "needs +out=");
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "can't write %s", path);

        // codes that an ideal search keeps at either end of the range
        cold_code = 6'(ideal_code(COLD, 0.0, 0.0));
        hot_code = 6'(ideal_code(HOT, 0.0, 0.0));

        $fwrite(file, "celsius,cold_code,hot_code");
        foreach (sets[set])
            $fwrite(file, ",s21_32g_%0s_db,nf_32g_%0s_db,s21_min_%0s_db,ip1db_%0s_dbm,iip3_%0s_dbm",
                    sets[set], sets[set], sets[set], sets[set], sets[set]);
        $fwrite(file, "\n");

        for (real celsius = COLD; celsius <= HOT + 0.01; celsius += STEP) begin
            $fwrite(file, "%.1f,%0d,%0d", celsius, cold_code, hot_code);
            columns(cold_code, celsius);
            columns(hot_code, celsius);
            $fwrite(file, "\n");
        end
        $fclose(file);
        $finish(0);
    end
endmodule
