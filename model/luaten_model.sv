`timescale 1ns / 1ps

// dc law of the bias chain
package luaten_bias_law;
    import luaten_params::*;

    function automatic real iptat_ua(input real celsius);
        return IPTAT_UA * (celsius + 273.15) / 300.15;
    endfunction

    function automatic real lsb_ua(input real celsius);
        return LSB_PER_IPTAT * iptat_ua(celsius);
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
        return 8.0 * RF_TO_REPLICA * replica_ua(code, celsius) * 1e-3;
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
