// Record runs on the stage model: one calibration search, or the transfer over many inputs

`timescale 1ns / 1ps

// The stage model with the logic in charge of cal, cal_test and trim. With TRIM at 0 to 15
// the logic is held in reset and the stage converts INPUTS ramp inputs at that code.
module navmdac_records_tb #(
    parameter real GAIN_TOP   = 3.98,
    parameter real GAIN_POWER = 0.0,
    parameter real TAU_TOP    = 2.0,
    parameter real TAU_POWER  = 1.0,
    parameter real SLEW_TOP   = 0.5,
    parameter real SLEW_POWER = 1.0,
    parameter real OFFSET     = 0.0,
    parameter real START      = 2.0,
    parameter real OFFSET_1   = 0.0,
    parameter real OFFSET_2   = 0.0,
    parameter real OFFSET_3   = 0.0,
    parameter real OFFSET_4   = 0.0,
    parameter real OFFSET_5   = 0.0,
    parameter real OFFSET_6   = 0.0,
    parameter real OFFSET_7   = 0.0,
    parameter real PERIOD     = 100.0,
    parameter int  TRIM       = -1,
    parameter int  INPUTS     = 1000,
    parameter real FULL_SCALE = 0.78
);

    logic p1, p1e, p2, p2e, cal_strobe;
    logic rst_n = 1'b0;
    logic cmp_cal, d2, d1, d0;
    logic [3:0] search_trim, trim;
    logic cal, test, done, flag;
    real vinp = 0.9, vinn = 0.9, vrefp = 1.3, vrefn = 0.5, vdd = 1.8, vss = 0.0;
    real voutp, voutn, input_difference, residue;
    int cycles;

    assign trim = TRIM >= 0 ? TRIM[3:0] : search_trim;

    navmdac_clocks #(.PERIOD(PERIOD)) clocks (p1, p1e, p2, p2e, cal_strobe);

    navmdac_cal search (
        .clk    (p1),
        .rst_n  (rst_n),
        .cmp_cal(cmp_cal),
        .trim   (search_trim),
        .cal    (cal),
        .test   (test),
        .done   (done),
        .flag   (flag)
    );

    navmdac_stage_model #(
        .GAIN_TOP  (GAIN_TOP),
        .GAIN_POWER(GAIN_POWER),
        .TAU_TOP   (TAU_TOP),
        .TAU_POWER (TAU_POWER),
        .SLEW_TOP  (SLEW_TOP),
        .SLEW_POWER(SLEW_POWER),
        .OFFSET    (OFFSET),
        .START     (START),
        .OFFSET_1  (OFFSET_1),
        .OFFSET_2  (OFFSET_2),
        .OFFSET_3  (OFFSET_3),
        .OFFSET_4  (OFFSET_4),
        .OFFSET_5  (OFFSET_5),
        .OFFSET_6  (OFFSET_6),
        .OFFSET_7  (OFFSET_7),
        .UPDATE    (0.02)
    ) stage (
        .vinp      (vinp),
        .vinn      (vinn),
        .voutp     (voutp),
        .voutn     (voutn),
        .vrefp     (vrefp),
        .vrefn     (vrefn),
        .p1        (p1),
        .p1e       (p1e),
        .p2        (p2),
        .p2e       (p2e),
        .cal_strobe(cal_strobe),
        .cal       (cal),
        .cal_test  (test),
        .trim3     (trim[3]),
        .trim2     (trim[2]),
        .trim1     (trim[1]),
        .trim0     (trim[0]),
        .cmp_cal   (cmp_cal),
        .d2        (d2),
        .d1        (d1),
        .d0        (d0),
        .vdd       (vdd),
        .vss       (vss)
    );

    // search
    initial if (TRIM < 0) begin
        repeat (2) @(posedge p1);
        @(negedge p1) rst_n = 1'b1;
        cycles = 0;
        while (done !== 1'b1 && cycles < 40) begin
            @(posedge p1);
            #1.0;
            cycles++;
        end
        $display("code = %0d", search_trim);
        $display("flag = %0d", flag);
        $display("cycles = %0d", cycles);
        $finish;
    end

    // Transfer: the input changes in p2, the residue is read at p2e falling and the code
    // 2 ns after the next p1 rise, where the correction logic takes it.
    initial if (TRIM >= 0) begin
        @(posedge p1);
        for (int index = 0; index < INPUTS; index++) begin
            input_difference = FULL_SCALE * (2.0 * index / (INPUTS - 1) - 1.0);
            @(posedge p2);
            vinp = 0.9 + input_difference / 2.0;
            vinn = 0.9 - input_difference / 2.0;
            @(negedge p2e);
            @(negedge p2e);
            residue = voutp - voutn;
            @(posedge p1);
            #2.0;
            $display("transfer %.6f %0d %.6f", input_difference, {d2, d1, d0}, residue);
        end
        $finish;
    end

endmodule
