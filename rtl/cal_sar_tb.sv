`timescale 1ns / 1ps

module cal_sar_tb;
    import luaten_params::*, luaten_bias_law::*;

    localparam real CLOCK_NS = 20.0;
    localparam logic [5:0] MID_SCALE = 6'b100000;
    localparam int DONE_LIMIT = 120;
    localparam int DESIGN_CYCLES = 97;
    localparam int STROBES = 6;
    localparam int SYNC_AND_WAIT = 2 + 64;
    localparam real SETTLE_NS = 4 * CLOCK_NS;

    // state encoding of cal_sar, read only to confirm that a sequence hit its state
    localparam int WAIT = 1;
    localparam int SEARCH = 2;
    localparam int FINISH = 3;

    typedef enum int {
        NORMAL, HELD, SECOND_ENABLE, EARLY_ENABLE,
        RESET_WAIT, RESET_SEARCH, DROP_WAIT, DROP_SEARCH, DROP_FINISH
    } sequence_t;

    localparam int SEQUENCES = DROP_FINISH + 1;

    // clock and stimulus
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic enable = 1'b0;
    logic iptat_on = 1'b0;
    real temperature = 27.0;
    real target_error [1:3];
    real offset [1:3];

    always #(CLOCK_NS / 2) clk = !clk;

    // design and bias chain
    logic [2:0] cmp;
    logic [5:0] code1, code2, code3;
    logic cmp_clk, done;
    real vgn_settled;

    cal_sar dut (.clk, .rst_n, .enable, .cmp, .code1, .code2, .code3, .cmp_clk, .done);

    luaten_bias chain (
        .iptat_on, .temperature, .code1, .code2, .code3,
        .target_error1(target_error[1]), .target_error2(target_error[2]), .target_error3(target_error[3]),
        .offset1(offset[1]), .offset2(offset[2]), .offset3(offset[3]),
        .cmp_clk, .cmp, .vgn_settled
    );

    // random draws
    int seed = 1;
    int cases = 135;
    bit sweep = 1'b0;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($urandom(seed) / 4294967296.0);
    endfunction

    function automatic real gaussian(input real sigma);
        real first = uniform(1.0e-12, 1.0);
        real second = uniform(0.0, 1.0);
        return sigma * $sqrt(-2.0 * $ln(first)) * $cos(2.0 * 3.14159265358979 * second);
    endfunction

    // check bookkeeping
    typedef enum int {
        RESET_STATE,
        CODES_MID_BEFORE_SEARCH,
        DONE_LATENCY,
        DONE_CYCLES,
        FIRST_STROBE,
        STROBE_COUNT,
        CODE_ACCURACY,
        CODES_FROZEN,
        DONE_HELD,
        CMP_CLK_LOW_AFTER_DONE,
        STROBE_SETTLE,
        STROBE_WIDTH,
        RESET_MID_CALIBRATION,
        ENABLE_FALL_MID_SCALE,
        SEQUENCE_REACHED,
        IDLE_AFTER_INTERRUPT,
        SECOND_ENABLE_IGNORED
    } check_t;

    localparam int CHECKS = SECOND_ENABLE_IGNORED + 1;

    int failures = 0;
    int case_index = 0;
    int case_failures = 0;
    string case_label = "";
    int checked [CHECKS];
    int failed [CHECKS];

    function automatic string lower(input string name);
        for (int index = 0; index < name.len(); index++)
            if (name[index] >= "A" && name[index] <= "Z") name[index] = name[index] + 8'd32;
        return name;
    endfunction

    function automatic void check(input check_t which, input bit pass, input string detail);
        checked[which]++;
        if (!pass) begin
            failed[which]++;
            failures++;
            case_failures++;
            $display("FAIL %s, case %0d (%s): %s", lower(which.name()), case_index, case_label, detail);
        end
    endfunction

    function automatic logic [5:0] code_of(input int stage);
        case (stage)
            1: return code1;
            2: return code2;
            default: return code3;
        endcase
    endfunction

    function automatic bit all_mid();
        return code1 == MID_SCALE && code2 == MID_SCALE && code3 == MID_SCALE;
    endfunction

    function automatic string codes_text();
        return $sformatf("codes %0d %0d %0d, done %b, cmp_clk %b", code1, code2, code3, done, cmp_clk);
    endfunction

    // monitors
    int cycle = 0;
    int strobes = 0;
    realtime code_changed = 0.0;
    realtime strobe_rose = 0.0;
    logic done_seen = 1'b0;
    logic [5:0] frozen [1:3];

    always @(posedge clk) cycle++;

    always @(code1 or code2 or code3) code_changed = $realtime;

    always @(posedge cmp_clk) begin
        strobes++;
        strobe_rose = $realtime;
        check(STROBE_SETTLE, $realtime - code_changed >= SETTLE_NS - 0.001,
              $sformatf("trial code held %0.1f ns before the strobe", $realtime - code_changed));
        check(CMP_CLK_LOW_AFTER_DONE, !done, "strobe while done is high");
    end

    always @(negedge cmp_clk)
        if (rst_n)
            check(STROBE_WIDTH, $realtime - strobe_rose > CLOCK_NS - 0.001 && $realtime - strobe_rose < CLOCK_NS + 0.001,
                  $sformatf("strobe high for %0.1f ns", $realtime - strobe_rose));

    always @(negedge clk) begin
        if (!rst_n) begin
            done_seen <= 1'b0;
        end else begin
            if (done_seen) begin
                check(CODES_FROZEN, code1 == frozen[1] && code2 == frozen[2] && code3 == frozen[3],
                      $sformatf("%s, frozen at %0d %0d %0d", codes_text(), frozen[1], frozen[2], frozen[3]));
                check(DONE_HELD, done, "done fell without reset");
                check(CMP_CLK_LOW_AFTER_DONE, !cmp_clk, "cmp_clk high after done");
            end else if (done) begin
                frozen[1] = code1;
                frozen[2] = code2;
                frozen[3] = code3;
            end
            done_seen <= done_seen || done;
        end
    end

    // sequences
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic reset_part();
        rst_n = 1'b0;
        enable = 1'b0;
        #1;
        check(RESET_STATE, all_mid() && !done && !cmp_clk, codes_text());
        cycles(3);
        rst_n = 1'b1;
        cycles(3);
        check(RESET_STATE, all_mid() && !done && !cmp_clk, codes_text());
    endtask

    // raise enable and follow one calibration to done; the cycle count runs from the enable edge
    task automatic calibrate(input string attempt);
        int start_cycle, start_strobes, latency;
        int first_strobe = -1;
        bit finished = 1'b0;
        enable = 1'b1;
        start_cycle = cycle;
        start_strobes = strobes;
        while (!finished && cycle - start_cycle < 2 * DONE_LIMIT) begin
            @(negedge clk);
            if (strobes == start_strobes)
                check(CODES_MID_BEFORE_SEARCH, all_mid() && !done, codes_text());
            else if (strobes == start_strobes + 1 && first_strobe < 0)
                first_strobe = cycle - start_cycle;
            finished = done;
        end
        check(FIRST_STROBE, first_strobe >= SYNC_AND_WAIT,
              $sformatf("%s: first strobe %0d cycles after enable", attempt, first_strobe));
        latency = cycle - start_cycle;
        check(DONE_LATENCY, finished && latency <= DONE_LIMIT,
              finished ? $sformatf("%s: done %0d cycles after enable", attempt, latency)
                       : $sformatf("%s: no done in %0d cycles", attempt, 2 * DONE_LIMIT));
        check(DONE_CYCLES, finished && latency == DESIGN_CYCLES,
              $sformatf("%s: done %0d cycles after enable, %0d by design", attempt, latency, DESIGN_CYCLES));
        check(STROBE_COUNT, strobes - start_strobes == STROBES,
              $sformatf("%s: %0d strobes before done", attempt, strobes - start_strobes));
        for (int stage = 1; stage <= 3; stage++) begin
            int ideal = ideal_code(temperature, target_error[stage], offset[stage]);
            int code = code_of(stage);
            check(CODE_ACCURACY, finished && code - ideal <= 1 && ideal - code <= 1,
                  $sformatf("%s: stage %0d code %0d, ideal %0d at %0.1f C, target error %0.4f, offset %0.2f mV",
                            attempt, stage, code, ideal, temperature, target_error[stage], 1e3 * offset[stage]));
        end
    endtask

    // let enable fall or reset strike after a number of cycles from the enable edge, then start again
    task automatic interrupt(input int after, input bit by_reset, input int expected_state);
        int seen_state;
        enable = 1'b1;
        cycles(after);
        if (by_reset) begin
            seen_state = int'(dut.state);
            rst_n = 1'b0;
            #1;
            check(RESET_MID_CALIBRATION, all_mid() && !done && !cmp_clk, codes_text());
            cycles(2);
            enable = 1'b0;
            cycles(1);
            rst_n = 1'b1;
        end else begin
            enable = 1'b0;
            cycles(2);
            seen_state = int'(dut.state);
            cycles(3);
            check(ENABLE_FALL_MID_SCALE, all_mid() && !done && !cmp_clk, codes_text());
        end
        check(SEQUENCE_REACHED, seen_state == expected_state,
              $sformatf("interrupt met state %0d, meant for %0d", seen_state, expected_state));

        // idle until the next edge
        begin
            int idle_strobes = strobes;
            cycles(10);
            check(IDLE_AFTER_INTERRUPT, all_mid() && !done && strobes == idle_strobes, codes_text());
        end
        calibrate("restart");
    endtask

    task automatic run_case(input sequence_t kind);
        // draws: targets past both ends of the dac, offsets past 3 mV, the whole temperature range
        temperature = uniform(-40.0, 105.0);
        if (case_index % 7 == 0) temperature = -40.0;
        if (case_index % 7 == 1) temperature = 105.0;
        for (int stage = 1; stage <= 3; stage++) begin
            target_error[stage] = uniform(-0.2, 0.18);
            offset[stage] = uniform(-5e-3, 5e-3);
        end
        case_label = $sformatf("%s, %0.1f C", lower(kind.name()), temperature);
        case_failures = 0;

        iptat_on = 1'b0;
        reset_part();

        // iptat leads enable by at least 2 us, except in the early case where both rise together
        iptat_on = 1'b1;
        if (kind != EARLY_ENABLE) cycles(100 + $urandom(seed) % 20);

        case (kind)
            NORMAL, EARLY_ENABLE: begin
                calibrate("first");
                cycles(1 + $urandom(seed) % 20);
                enable = 1'b0;
                cycles(10);
            end
            HELD: begin
                calibrate("first");
                cycles(DONE_LIMIT + 30);
            end
            SECOND_ENABLE: begin
                int strobes_before;
                calibrate("first");
                cycles(3);
                enable = 1'b0;
                cycles(5 + $urandom(seed) % 10);
                strobes_before = strobes;
                enable = 1'b1;
                cycles(DONE_LIMIT + 30);
                check(SECOND_ENABLE_IGNORED, done && strobes == strobes_before,
                      $sformatf("%s, %0d strobes after the second edge", codes_text(), strobes - strobes_before));
                enable = 1'b0;
                cycles(5);
            end
            RESET_WAIT:   interrupt(3 + $urandom(seed) % 60, 1'b1, WAIT);
            RESET_SEARCH: interrupt(66 + $urandom(seed) % 30, 1'b1, SEARCH);
            DROP_WAIT:    interrupt(1 + $urandom(seed) % 63, 1'b0, WAIT);
            DROP_SEARCH:  interrupt(64 + $urandom(seed) % 30, 1'b0, SEARCH);
            DROP_FINISH:  interrupt(DESIGN_CYCLES - 3, 1'b0, FINISH);
        endcase
    endtask

    // sweep record: code against the ideal code, and replica current against its target
    localparam real BIN_PCT = 0.25;
    localparam int BINS = 24;

    int code_errors [-3:3];
    int code_errors_beyond = 0;
    int replica_bins [0:BINS + 1];
    int failed_cases = 0;
    real replica_sum = 0.0, replica_square_sum = 0.0, replica_low = 1e9, replica_high = -1e9;

    function automatic real replica_error_pct(input int stage);
        real target_ua = VB_RATIO * lsb_ua(temperature) * TARGET_LSB * (1.0 + target_error[stage]);
        return 100.0 * (replica_ua(code_of(stage), temperature) / target_ua - 1.0);
    endfunction

    task automatic sweep_case();
        temperature = uniform(-40.0, 105.0);
        for (int stage = 1; stage <= 3; stage++) begin
            target_error[stage] = uniform(-0.15, 0.12);
            offset[stage] = gaussian(1e-3);
        end
        case_label = $sformatf("sweep, %0.1f C", temperature);
        case_failures = 0;

        reset_part();
        calibrate("sweep");
        for (int stage = 1; stage <= 3; stage++) begin
            int error = code_of(stage) - ideal_code(temperature, target_error[stage], offset[stage]);
            real replica = replica_error_pct(stage);
            int bin = int'($floor(replica / BIN_PCT)) + BINS / 2 + 1;
            if (error < -3 || error > 3) code_errors_beyond++;
            else code_errors[error]++;
            replica_bins[bin < 0 ? 0 : bin > BINS + 1 ? BINS + 1 : bin]++;
            replica_sum += replica;
            replica_square_sum += replica * replica;
            if (replica < replica_low) replica_low = replica;
            if (replica > replica_high) replica_high = replica;
        end
        cycles(5);
        enable = 1'b0;
        if (case_failures > 0) failed_cases++;
    endtask

    task automatic sweep_report();
        real mean = replica_sum / (3 * cases);
        $display("code against ideal code, %0d stage calibrations:", 3 * cases);
        for (int error = -3; error <= 3; error++)
            $display("  %+0d lsb %8d", error, code_errors[error]);
        $display("  beyond %6d", code_errors_beyond);
        $display("replica current against target (%%):");
        $display("  below %+5.2f %8d", -BIN_PCT * BINS / 2, replica_bins[0]);
        for (int bin = 1; bin <= BINS; bin++)
            $display("  %+5.2f to %+5.2f %8d", BIN_PCT * (bin - 1 - BINS / 2), BIN_PCT * (bin - BINS / 2), replica_bins[bin]);
        $display("  above %+5.2f %8d", BIN_PCT * BINS / 2, replica_bins[BINS + 1]);
        $display("replica_error_mean_pct = %0.3f", mean);
        $display("replica_error_sigma_pct = %0.3f", $sqrt(replica_square_sum / (3 * cases) - mean * mean));
        $display("replica_error_low_pct = %0.3f", replica_low);
        $display("replica_error_high_pct = %0.3f", replica_high);
        $display("failed_cases = %0d", failed_cases);
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        sweep = $test$plusargs("sweep");
        if (sweep) cases = 4000;
        void'($value$plusargs("cases=%d", cases));
        if (sweep) $display("seed %0d, %0d sweep cases", seed, cases);
        else $display("seed %0d, %0d cases", seed, cases);

        // the first draws after seeding are small
        repeat (4) void'($urandom(seed));

        if (sweep) begin
            iptat_on = 1'b1;
            cycles(110);
            for (case_index = 0; case_index < cases; case_index++)
                sweep_case();
            sweep_report();
        end else begin
            for (case_index = 0; case_index < cases; case_index++)
                run_case(sequence_t'(case_index % SEQUENCES));
        end

        for (check_t which = which.first(); ; which = which.next()) begin
            $display("check %-24s %6d run %6d failed", lower(which.name()), checked[which], failed[which]);
            if (which == which.last()) break;
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
