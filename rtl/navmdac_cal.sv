// Power-up search of the amplifier bias code: one code above the first that passes a full-scale step test.
// After reset the logic raises cal and steps the trim code up from 0, giving each code one
// settle cycle and one test cycle, and reads the top comparator (cmp_cal) on the clock
// edge that ends the test cycle. test is high through the test cycle only, so the stage
// leaves its output and its load at mid-scale in the settle cycle and steps to full scale
// in the test. The first pass keeps one code above the tested one, saturating at 15; a
// fail at code 15 raises flag. Either way done rises, cal falls, and the outputs hold
// until the next reset.

`timescale 1ns / 1ps

module navmdac_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_cal,
    output logic [3:0] trim,
    output logic       cal,
    output logic       test,
    output logic       done,
    output logic       flag
);

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        TEST,
        FINISHED
    } state_t;

    state_t state;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            trim  <= 4'd0;
            cal   <= 1'b0;
            test  <= 1'b0;
            done  <= 1'b0;
            flag  <= 1'b0;
        end else begin
            test <= (state == SETTLE);

            case (state)
                IDLE: begin
                    cal   <= 1'b1;
                    state <= SETTLE;
                end

                SETTLE: state <= TEST;

                TEST: begin
                    if (cmp_cal) begin
                        // A first pass at 15 keeps 15 (no wrap to 0).
                        if (trim != 4'd15) trim <= trim + 4'd1;
                        cal   <= 1'b0;
                        done  <= 1'b1;
                        state <= FINISHED;
                    end else if (trim == 4'd15) begin
                        flag  <= 1'b1;
                        cal   <= 1'b0;
                        done  <= 1'b1;
                        state <= FINISHED;
                    end else begin
                        trim  <= trim + 4'd1;
                        state <= SETTLE;
                    end
                end

                default: state <= FINISHED;
            endcase
        end
    end

endmodule
