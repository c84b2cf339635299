`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [2:0] cmp,
    output logic [5:0] code1,
    output logic [5:0] code2,
    output logic [5:0] code3,
    output logic       cmp_clk,
    output logic       done
);

    localparam logic [5:0] MID_SCALE = 6'b100000;

    // the edge detector adds one cycle to the wait, so the first trial still lands 66 cycles after enable
    localparam int WAIT_CYCLES = 64;
    localparam logic [5:0] WAIT_LAST = 6'(WAIT_CYCLES - 2);

    typedef enum logic [1:0] {IDLE, WAIT, SEARCH, FINISH} state_t;

    state_t state;
    logic [5:0] wait_count;
    logic [2:0] bit_index;
    logic [2:0] phase;
    logic enable_meta, enable_sync, enable_last;
    logic start;

    // enable synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            enable_last <= 1'b0;
        end else begin
            enable_meta <= enable;
            enable_sync <= enable_meta;
            enable_last <= enable_sync;
        end
    end

    assign start = enable_sync && !enable_last;

    // search sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            wait_count <= '0;
            bit_index <= '0;
            phase <= '0;
            code1 <= MID_SCALE;
            code2 <= MID_SCALE;
            code3 <= MID_SCALE;
            cmp_clk <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state <= WAIT;
                        wait_count <= '0;
                    end
                end

                WAIT: begin
                    if (!enable_sync) begin
                        state <= IDLE;
                    end else if (wait_count == WAIT_LAST) begin
                        state <= SEARCH;
                        bit_index <= 3'd5;
                        phase <= '0;
                        code1 <= MID_SCALE;
                        code2 <= MID_SCALE;
                        code3 <= MID_SCALE;
                    end else begin
                        wait_count <= wait_count + 6'd1;
                    end
                end

                SEARCH: begin
                    if (!enable_sync) begin
                        state <= IDLE;
                        cmp_clk <= 1'b0;
                        code1 <= MID_SCALE;
                        code2 <= MID_SCALE;
                        code3 <= MID_SCALE;
                    end else if (phase == 3'd4) begin
                        // a high comparator output means the sense voltage is above its target
                        cmp_clk <= 1'b0;
                        code1[bit_index] <= !cmp[0];
                        code2[bit_index] <= !cmp[1];
                        code3[bit_index] <= !cmp[2];
                        if (bit_index == 3'd0) begin
                            state <= FINISH;
                        end else begin
                            code1[bit_index - 3'd1] <= 1'b1;
                            code2[bit_index - 3'd1] <= 1'b1;
                            code3[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                            phase <= '0;
                        end
                    end else begin
                        cmp_clk <= (phase == 3'd3);
                        phase <= phase + 3'd1;
                    end
                end

                FINISH: begin
                    if (!done && !enable_sync) begin
                        state <= IDLE;
                        code1 <= MID_SCALE;
                        code2 <= MID_SCALE;
                        code3 <= MID_SCALE;
                    end else begin
                        done <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
