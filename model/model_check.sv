`timescale 1ns / 1ps

module model_check;
    import luaten_rf_law::*;

    int code1, code2, code3;
    real celsius;

    initial begin
        if (!$value$plusargs("code1=%d", code1) || !$value$plusargs("code2=%d", code2)
            || !$value$plusargs("code3=%d", code3) || !$value$plusargs("celsius=%f", celsius))
            $fatal(1, "needs +code1= +code2= +code3= +celsius=");
        $display("s21_32g_model_db = %.6f", s21_at_codes_db(32.0, 6'(code1), 6'(code2), 6'(code3), celsius));
        $display("nf_32g_model_db = %.6f", nf_at_codes_db(32.0, 6'(code1), 6'(code2), 6'(code3), celsius));
        $finish(0);
    end
endmodule
