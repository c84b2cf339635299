`timescale 1ns / 1ps

// dc law of the bias chain
package luaten_bias_law;
    import luaten_params::*;

    function automatic real iptat_ua(input real celsius);
        return IPTAT_UA * (celsius + 273.15) / 300.15;
    endfunction

    function automatic real lsb_ua(input real celsius);
        return LSB_PER_IPTAT * (1.0 + LSB_TC * (celsius - 27.0)) * iptat_ua(celsius);
    endfunction

    function automatic real code_lsb(input logic [5:0] code);
        return FIXED_LSB + BIT0_LSB * code[0] + BIT1_LSB * code[1] + BIT2_LSB * code[2]
             + BIT3_LSB * code[3] + BIT4_LSB * code[4] + BIT5_LSB * code[5];
    endfunction

    function automatic real dac_ua(input logic [5:0] code, input real celsius);
        return lsb_ua(celsius) * code_lsb(code);
    endfunction

    function automatic real replica_ua(input logic [5:0] code, input real celsius);
        return VB_RATIO * dac_ua(code, celsius);
    endfunction

    function automatic real rf_ma(input logic [5:0] code, input real celsius);
        return 8.0 * RF_TO_REPLICA * (1.0 + RF_TC * (celsius - 27.0)) * replica_ua(code, celsius) * 1e-3;
    endfunction

    function automatic real rsense_ohm(input real celsius);
        return RSENSE_OHM * (1.0 + RSENSE_TC * (celsius - 27.0));
    endfunction

    function automatic real sense_volts(input logic [5:0] code, input real celsius);
        return SENSE_RATIO * dac_ua(code, celsius) * 1e-6 * rsense_ohm(celsius);
    endfunction

    function automatic real target_volts(input real celsius, input real target_error);
        return SENSE_RATIO * lsb_ua(celsius) * TARGET_LSB * (1.0 + target_error) * 1e-6 * rsense_ohm(celsius);
    endfunction

    // the code that a correct search keeps: the highest whose sense voltage the comparator sees at or below target
    function automatic int ideal_code(input real celsius, input real target_error, input real offset_volts);
        ideal_code = 0;
        for (int code = 1; code < 64; code++)
            if (sense_volts(6'(code), celsius) + offset_volts <= target_volts(celsius, target_error))
                ideal_code = code;
    endfunction

endpackage

// small-signal law of the rf path, fitted at 24, 28, 32, 36 and 40 GHz
package luaten_rf_law;
    import luaten_params::*, luaten_bias_law::*;

    localparam real NOMINAL_MA = 4.0;
    localparam real LOW_GHZ = 24.0;
    localparam real HIGH_GHZ = 40.0;
    localparam real STEP_GHZ = 4.0;

    // one fitted point: a constant, a term in the log of each stage current, and a quadratic in temperature
    function automatic real law(input real nominal, stage1, stage2, stage3, tc1, tc2,
                                input real i1_ma, i2_ma, i3_ma, celsius);
        return nominal + stage1 * $ln(i1_ma / NOMINAL_MA) + stage2 * $ln(i2_ma / NOMINAL_MA)
             + stage3 * $ln(i3_ma / NOMINAL_MA) + tc1 * (celsius - 27.0) + tc2 * (celsius - 27.0) ** 2;
    endfunction

    function automatic real s21_point_db(input int point, input real i1_ma, i2_ma, i3_ma, celsius);
        case (point)
            0: return law(S21_24G_NOMINAL, S21_24G_STAGE1, S21_24G_STAGE2, S21_24G_STAGE3, S21_24G_TC1, S21_24G_TC2,
                          i1_ma, i2_ma, i3_ma, celsius);
            1: return law(S21_28G_NOMINAL, S21_28G_STAGE1, S21_28G_STAGE2, S21_28G_STAGE3, S21_28G_TC1, S21_28G_TC2,
                          i1_ma, i2_ma, i3_ma, celsius);
            2: return law(S21_32G_NOMINAL, S21_32G_STAGE1, S21_32G_STAGE2, S21_32G_STAGE3, S21_32G_TC1, S21_32G_TC2,
                          i1_ma, i2_ma, i3_ma, celsius);
            3: return law(S21_36G_NOMINAL, S21_36G_STAGE1, S21_36G_STAGE2, S21_36G_STAGE3, S21_36G_TC1, S21_36G_TC2,
                          i1_ma, i2_ma, i3_ma, celsius);
            default: return law(S21_40G_NOMINAL, S21_40G_STAGE1, S21_40G_STAGE2, S21_40G_STAGE3, S21_40G_TC1,
                                S21_40G_TC2, i1_ma, i2_ma, i3_ma, celsius);
        endcase
    endfunction

    function automatic real nf_point_db(input int point, input real i1_ma, i2_ma, i3_ma, celsius);
        case (point)
            0: return law(NF_24G_NOMINAL, NF_24G_STAGE1, NF_24G_STAGE2, NF_24G_STAGE3, NF_24G_TC1, NF_24G_TC2,
                          i1_ma, i2_ma, i3_ma, celsius);
            1: return law(NF_28G_NOMINAL, NF_28G_STAGE1, NF_28G_STAGE2, NF_28G_STAGE3, NF_28G_TC1, NF_28G_TC2,
                          i1_ma, i2_ma, i3_ma, celsius);
            2: return law(NF_32G_NOMINAL, NF_32G_STAGE1, NF_32G_STAGE2, NF_32G_STAGE3, NF_32G_TC1, NF_32G_TC2,
                          i1_ma, i2_ma, i3_ma, celsius);
            3: return law(NF_36G_NOMINAL, NF_36G_STAGE1, NF_36G_STAGE2, NF_36G_STAGE3, NF_36G_TC1, NF_36G_TC2,
                          i1_ma, i2_ma, i3_ma, celsius);
            default: return law(NF_40G_NOMINAL, NF_40G_STAGE1, NF_40G_STAGE2, NF_40G_STAGE3, NF_40G_TC1, NF_40G_TC2,
                                i1_ma, i2_ma, i3_ma, celsius);
        endcase
    endfunction

    // linear in frequency between the fitted points
    function automatic real between(input real ghz, input real below, input real above);
        real place;
        place = (ghz - LOW_GHZ) / STEP_GHZ - $floor((ghz - LOW_GHZ) / STEP_GHZ);
        return below + (above - below) * place;
    endfunction

    function automatic int point_below(input real ghz);
        if (ghz < LOW_GHZ || ghz > HIGH_GHZ)
            $error("%0g GHz is outside the fitted band", ghz);
        return ghz >= HIGH_GHZ ? 3 : int'($floor((ghz - LOW_GHZ) / STEP_GHZ));
    endfunction

    function automatic real s21_db(input real ghz, input real i1_ma, i2_ma, i3_ma, celsius);
        int point = point_below(ghz);
        if (ghz >= HIGH_GHZ)
            return s21_point_db(4, i1_ma, i2_ma, i3_ma, celsius);
        return between(ghz, s21_point_db(point, i1_ma, i2_ma, i3_ma, celsius),
                       s21_point_db(point + 1, i1_ma, i2_ma, i3_ma, celsius));
    endfunction

    function automatic real nf_db(input real ghz, input real i1_ma, i2_ma, i3_ma, celsius);
        int point = point_below(ghz);
        if (ghz >= HIGH_GHZ)
            return nf_point_db(4, i1_ma, i2_ma, i3_ma, celsius);
        return between(ghz, nf_point_db(point, i1_ma, i2_ma, i3_ma, celsius),
                       nf_point_db(point + 1, i1_ma, i2_ma, i3_ma, celsius));
    endfunction

    // the same figures at a code set, through the bias law
    function automatic real s21_at_codes_db(input real ghz, input logic [5:0] code1, code2, code3,
                                            input real celsius);
        return s21_db(ghz, rf_ma(code1, celsius), rf_ma(code2, celsius), rf_ma(code3, celsius), celsius);
    endfunction

    function automatic real nf_at_codes_db(input real ghz, input logic [5:0] code1, code2, code3,
                                           input real celsius);
        return nf_db(ghz, rf_ma(code1, celsius), rf_ma(code2, celsius), rf_ma(code3, celsius), celsius);
    endfunction

    // lowest gain over the fitted points of the band
    function automatic real s21_band_min_db(input logic [5:0] code1, code2, code3, input real celsius);
        s21_band_min_db = s21_at_codes_db(LOW_GHZ, code1, code2, code3, celsius);
        for (real ghz = LOW_GHZ + STEP_GHZ; ghz <= HIGH_GHZ; ghz += STEP_GHZ)
            s21_band_min_db = $min(s21_band_min_db, s21_at_codes_db(ghz, code1, code2, code3, celsius));
    endfunction

endpackage

// large-signal law at 32 GHz
package luaten_linearity_law;
    import luaten_bias_law::*, luaten_rf_law::*;

    // the output P1dB and the output intercept go as the square of the output stage current, as for a
    // class-A output, times a quadratic in the temperature from 27 C that carries the headroom of the
    // cascode. Fitted by benches/linearity_law.py to the records of make linearity on commit 55daa1d
    // (input P1dB and two-tone IIP3 on transistors, codes frozen at 34, extracted stage cells) at
    // slow_cold, tt and slow_hot, which fix the three terms. The law has no supply term: at fast_cold
    // (1.575 V) the transistors' output P1dB is 5.5 dB and their output intercept 2.2 dB above it.
    localparam real OP1DB_NOMINAL_DBM = -0.2392;
    localparam real OP1DB_TC1_DB_PER_K = -0.010163;
    localparam real OP1DB_TC2_DB_PER_K2 = -4.1256e-4;
    localparam real OIP3_NOMINAL_DBM = 8.2378;
    localparam real OIP3_TC1_DB_PER_K = -0.021646;
    localparam real OIP3_TC2_DB_PER_K2 = -4.6521e-4;

    function automatic real output_law_dbm(input real nominal_dbm, tc1, tc2, i3_ma, celsius);
        return nominal_dbm + 20.0 * $log10(i3_ma / NOMINAL_MA) + tc1 * (celsius - 27.0) + tc2 * (celsius - 27.0) ** 2;
    endfunction

    function automatic real op1db_dbm(input real i3_ma, celsius);
        return output_law_dbm(OP1DB_NOMINAL_DBM, OP1DB_TC1_DB_PER_K, OP1DB_TC2_DB_PER_K2, i3_ma, celsius);
    endfunction

    function automatic real oip3_dbm(input real i3_ma, celsius);
        return output_law_dbm(OIP3_NOMINAL_DBM, OIP3_TC1_DB_PER_K, OIP3_TC2_DB_PER_K2, i3_ma, celsius);
    endfunction

    // input figures: the output P1dB less the gain, which is 1 dB compressed there, and the output
    // intercept less the small-signal gain
    function automatic real ip1db_dbm(input logic [5:0] code1, code2, code3, input real celsius);
        return op1db_dbm(rf_ma(code3, celsius), celsius) - s21_at_codes_db(32.0, code1, code2, code3, celsius) + 1.0;
    endfunction

    function automatic real iip3_dbm(input logic [5:0] code1, code2, code3, input real celsius);
        return oip3_dbm(rf_ma(code3, celsius), celsius) - s21_at_codes_db(32.0, code1, code2, code3, celsius);
    endfunction

endpackage

// bias chain of one stage, as the search sees it
module luaten_bias_stage
    import luaten_params::*, luaten_bias_law::*;
(
    input  real        temperature,
    input  real        vgn_settled,
    input  logic [5:0] code,
    input  real        target_error,
    input  real        offset_volts,
    input  logic       cmp_clk,
    output logic       cmp,
    output real        vs,
    output real        vt,
    output real        dac_ua,
    output real        replica_ua,
    output real        rf_ma
);

    localparam real STEP_NS = 1.0;

    function automatic real settle(input real now, input real final_value, input real tau_ns);
        return final_value + (now - final_value) * $exp(-STEP_NS / tau_ns);
    endfunction

    // dc law
    assign dac_ua = luaten_bias_law::dac_ua(code, temperature);
    assign replica_ua = luaten_bias_law::replica_ua(code, temperature);
    assign rf_ma = luaten_bias_law::rf_ma(code, temperature);

    // both nodes hang from vgn, so the decision is ratiometric once it has settled
    real vs_final, vt_final;
    assign vs_final = vgn_settled * sense_volts(code, temperature);
    assign vt_final = vgn_settled * target_volts(temperature, target_error);

    // sense and target nodes
    initial begin
        vs = 0.0;
        vt = 0.0;
    end

    always #(STEP_NS) begin
        vs = settle(vs, vs_final, TAU_SENSE_NS);
        vt = settle(vt, vt_final, TAU_SENSE_NS);
    end

    // strongarm with its sr latch; the latch holds between strobes
    initial cmp = 1'b0;

    logic decision;

    always @(posedge cmp_clk) begin
        decision = (vs - vt + offset_volts) > 0.0;
        #(DECISION_NS) cmp = decision;
    end

endmodule


// the three bias chains on one ptat reference
module luaten_bias
    import luaten_params::*;
(
    input  logic       iptat_on,
    input  real        temperature,
    input  logic [5:0] code1,
    input  logic [5:0] code2,
    input  logic [5:0] code3,
    input  real        target_error1,
    input  real        target_error2,
    input  real        target_error3,
    input  real        offset1,
    input  real        offset2,
    input  real        offset3,
    input  logic       cmp_clk,
    output logic [2:0] cmp,
    output real        vgn_settled
);

    // vgn follows iptat through the diode's own time constant
    realtime iptat_since;

    initial vgn_settled = 0.0;

    always @(posedge iptat_on) iptat_since = $realtime;

    always #1 vgn_settled = iptat_on ? 1.0 - $exp(-($realtime - iptat_since) / TAU_VGN_NS) : 0.0;

    luaten_bias_stage stage1 (
        .temperature, .vgn_settled, .code(code1), .target_error(target_error1), .offset_volts(offset1),
        .cmp_clk, .cmp(cmp[0]), .vs(), .vt(), .dac_ua(), .replica_ua(), .rf_ma()
    );
    luaten_bias_stage stage2 (
        .temperature, .vgn_settled, .code(code2), .target_error(target_error2), .offset_volts(offset2),
        .cmp_clk, .cmp(cmp[1]), .vs(), .vt(), .dac_ua(), .replica_ua(), .rf_ma()
    );
    luaten_bias_stage stage3 (
        .temperature, .vgn_settled, .code(code3), .target_error(target_error3), .offset_volts(offset3),
        .cmp_clk, .cmp(cmp[2]), .vs(), .vt(), .dac_ua(), .replica_ua(), .rf_ma()
    );

endmodule
