`timescale 1ns / 1ps

module cal_sar_reset_tb;

    localparam real CLOCK_NS = 20.0;
    localparam int DONE_LIMIT = 200;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic enable = 1'b0;
    logic iptat_on = 1'b0;
    real target_error [1:3] = '{0.05, -0.1, 0.12};
    real offset [1:3] = '{1e-3, -2e-3, 0.0};

    always #(CLOCK_NS / 2) clk = !clk;

    logic [2:0] cmp, cmp_chain;
    logic [5:0] code1, code2, code3;
    logic cmp_clk, done;
    real vgn_settled;

    cal_sar dut (.clk, .rst_n, .enable, .cmp, .code1, .code2, .code3, .cmp_clk, .done);

    luaten_bias chain (
        .iptat_on, .temperature(27.0), .code1, .code2, .code3,
        .target_error1(target_error[1]), .target_error2(target_error[2]), .target_error3(target_error[3]),
        .offset1(offset[1]), .offset2(offset[2]), .offset3(offset[3]),
        .cmp_clk, .cmp(cmp_chain), .vgn_settled
    );

    // the comparator latches power up unknown and are defined only by their first strobe
    logic strobed = 1'b0;
    always @(posedge cmp_clk) strobed = 1'b1;
    assign cmp = strobed ? cmp_chain : 3'bx;

    int unknown_outputs = 0;
    int samples = 0;
    bit sampling = 1'b0;

    task automatic sample(input string name, input logic [5:0] value);
        if ($isunknown(value)) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("unknown %s (%b) at %0.1f ns", name, value, $realtime);
        end
    endtask

    always @(negedge clk)
        if (sampling) begin
            samples++;
            sample("code1", code1);
            sample("code2", code2);
            sample("code3", code3);
            sample("cmp_clk", {5'b0, cmp_clk});
            sample("done", {5'b0, done});
        end

    initial begin
        // reset is low from power-up, with no falling edge, so only the first clock applies it
        @(posedge clk);
        sampling = 1'b1;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        iptat_on = 1'b1;
        repeat (110) @(negedge clk);
        enable = 1'b1;
        fork
            begin
                wait (done === 1'b1);
            end
            begin
                repeat (DONE_LIMIT) @(negedge clk);
                $display("reset test: no done within %0d cycles of enable", DONE_LIMIT);
                $fatal(1);
            end
        join_any
        disable fork;
        repeat (10) @(negedge clk);
        $display("samples %0d, codes %0d %0d %0d", samples, code1, code2, code3);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
