// Calibration logic around the real-number stage model, with outcomes set by the model's parameters

`timescale 1ns / 1ps

// Stage clocks and calibration strobe, with the phase times of navmdac.conversions.Clock
module navmdac_clocks #(
    parameter real PERIOD = 100.0
) (
    output logic p1,
    output logic p1e,
    output logic p2,
    output logic p2e,
    output logic cal_strobe
);

    localparam real PHASE = PERIOD >= 100.0 ? 0.47 * PERIOD : 0.44 * PERIOD;
    localparam real WINDOW = PHASE - 1.0 - 2.5;
    localparam real STROBE = 2.5 + WINDOW * $ln(4.0) / $ln(0.8 / 6.4e-3);

    initial cal_strobe = 1'b0;

    always begin
        {p1, p1e, p2, p2e} = 4'b1100;
        #(PHASE - 1.0) p1e = 1'b0;
        #1.0 p1 = 1'b0;
        #(PERIOD / 2.0 - PHASE) {p2, p2e} = 2'b11;
        #(PHASE - 1.0) p2e = 1'b0;
        #1.0 p2 = 1'b0;
        #(PERIOD / 2.0 - PHASE);
    end

    always @(posedge p2) #(STROBE) cal_strobe = 1'b1;
    always @(posedge p1) #5.0 cal_strobe = 1'b0;

endmodule


// One search on its own clocks, stage model and logic.
//
// The model is made fast in slew and exact in gain, so the test cycle's residue is
// 0.8 V (1 - exp(-w / tau)), with w the time from the start of the step (p2 + 2 ns) to
// the strobe and tau = TAU_TOP ((15 + 2 code) / 45)^-3. A code passes when that residue
// exceeds 0.6 V plus the top comparator's offset, so each case's first passing code
// follows from TAU_TOP, the offset and w. The cubic law spreads the codes, so that
// every expected decision clears the threshold by 13 mV or more.
module navmdac_logic_case #(
    parameter       NAME        = "case",
    parameter real  PERIOD      = 100.0,
    parameter real  TAU_TOP     = 1.42,
    parameter real  OFFSET_TOP  = 0.0,
    parameter int   FIRST_PASS  = 7,       // 16 for no pass
    parameter int   RESET_AT    = -1       // code under test when rst_n is pulled mid-search, -1 for none
) (
    output int failures,
    output bit finished
);

    localparam int  LIMIT_CYCLES = 34;
    localparam int  KEEP = FIRST_PASS >= 15 ? 15 : FIRST_PASS + 1;
    localparam bit  FLAG = FIRST_PASS > 15;
    localparam int  CYCLES = FIRST_PASS > 15 ? 33 : 3 + 2 * FIRST_PASS;

    logic p1, p1e, p2, p2e, cal_strobe;
    logic rst_n = 1'b0;
    logic cmp_cal, d2, d1, d0;
    logic [3:0] trim;
    logic cal, test, done, flag;
    real vinp = 0.9, vinn = 0.9, vrefp = 1.3, vrefn = 0.5, vdd = 1.8, vss = 0.0;
    real voutp, voutn;
    int cycles;

    navmdac_cal logic_under_test (
        .clk    (p1),
        .rst_n  (rst_n),
        .cmp_cal(cmp_cal),
        .trim   (trim),
        .cal    (cal),
        .test   (test),
        .done   (done),
        .flag   (flag)
    );

    navmdac_stage_model #(
        .GAIN_TOP  (4.0),
        .GAIN_POWER(0.0),
        .TAU_TOP   (TAU_TOP),
        .TAU_POWER (3.0),
        .SLEW_TOP  (100.0),
        .SLEW_POWER(1.0),
        .OFFSET    (0.0),
        .START     (2.0),
        .OFFSET_1  (0.0),
        .OFFSET_2  (0.0),
        .OFFSET_3  (0.0),
        .OFFSET_4  (0.0),
        .OFFSET_5  (0.0),
        .OFFSET_6  (0.0),
        .OFFSET_7  (OFFSET_TOP),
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

    navmdac_clocks #(.PERIOD(PERIOD)) clocks (p1, p1e, p2, p2e, cal_strobe);

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0.1f ns: %s", NAME, $realtime, what);
        end
    endtask

    function automatic bit outputs_known();
        return (^{trim, cal, test, done, flag}) !== 1'bx;
    endfunction

    // Releases rst_n between clock edges and counts p1 rises until done, checking the
    // outputs after every edge.
    task automatic search(input int stop_at);
        @(negedge p1) rst_n = 1'b1;
        cycles = 0;
        while (cycles < 40) begin
            @(posedge p1);
            #1.0;
            cycles++;
            check(outputs_known(), $sformatf("unknown output after cycle %0d", cycles));
            if (done === 1'b1) break;
            check(cal === 1'b1, $sformatf("cal low during the search, cycle %0d", cycles));
            if (trim == stop_at && test === 1'b1) return;
        end
    endtask

    initial begin
        failures = 0;
        finished = 1'b0;
        repeat (2) @(posedge p1);
        search(RESET_AT);

        // reset in the test cycle, after the strobe and before the p1 rise that reads it
        if (RESET_AT >= 0) begin
            check(done === 1'b0 && trim == RESET_AT, $sformatf("search ended before code %0d", RESET_AT));
            @(posedge cal_strobe);
            #1.0 check(cmp_cal === (RESET_AT >= FIRST_PASS), $sformatf("cmp_cal %b at the strobe", cmp_cal));
            #2.0 rst_n = 1'b0;
            #0.1;
            check({trim, cal, test, done, flag} === 8'b0,
                  $sformatf("outputs %b right after rst_n fell", {trim, cal, test, done, flag}));
            repeat (2) @(posedge p1);
            #1.0;
            check({trim, cal, test, done, flag} === 8'b0,
                  $sformatf("outputs %b with rst_n held low", {trim, cal, test, done, flag}));
            search(-1);
        end

        check(done === 1'b1, "done never rose");
        check(cycles <= LIMIT_CYCLES, $sformatf("done after %0d cycles, limit %0d", cycles, LIMIT_CYCLES));
        check(cycles == CYCLES, $sformatf("done after %0d cycles, expected %0d", cycles, CYCLES));
        check(trim === KEEP[3:0], $sformatf("kept trim %0d, expected %0d", trim, KEEP));
        check(flag === FLAG, $sformatf("flag %b, expected %b", flag, FLAG));
        check(cal === 1'b0 && test === 1'b0, $sformatf("cal %b and test %b after done", cal, test));

        // outputs hold after done, while the model goes on converting
        repeat (4) begin
            @(posedge p1);
            #1.0;
            check({trim, cal, test, done, flag} === {KEEP[3:0], 1'b0, 1'b0, 1'b1, FLAG},
                  $sformatf("outputs moved after done: %b", {trim, cal, test, done, flag}));
        end

        $display("%0s: trim %0d, flag %b, done after %0d cycles, %0d failures", NAME, trim, flag, cycles, failures);
        finished = 1'b1;
    end

endmodule


module navmdac_logic_tb;

    localparam int CASES = 10;
    localparam real TIMEOUT = 20000.0;

    // tau at trim 15, ns
    localparam real FAST = 0.16;
    localparam real MIDDLE = 2.14;
    localparam real SLOW = 8.78;
    localparam real TOO_SLOW = 11.3;

    int case_failures[CASES];
    bit case_finished[CASES];
    int failures;

    navmdac_logic_case #(.NAME("first pass at code 0"), .TAU_TOP(FAST), .FIRST_PASS(0))
        pass_0 (case_failures[0], case_finished[0]);
    navmdac_logic_case #(.NAME("first pass at code 7"), .TAU_TOP(MIDDLE), .FIRST_PASS(7))
        pass_7 (case_failures[1], case_finished[1]);
    navmdac_logic_case #(.NAME("first pass at code 15"), .TAU_TOP(SLOW), .FIRST_PASS(15))
        pass_15 (case_failures[2], case_finished[2]);
    navmdac_logic_case #(.NAME("no pass"), .TAU_TOP(TOO_SLOW), .FIRST_PASS(16))
        no_pass (case_failures[3], case_finished[3]);

    // top comparator offset, the threshold at 0.66 V and 0.54 V
    navmdac_logic_case #(.NAME("OFFSET_7 +60 mV"), .TAU_TOP(MIDDLE), .OFFSET_TOP(0.06), .FIRST_PASS(8))
        offset_high (case_failures[4], case_finished[4]);
    navmdac_logic_case #(.NAME("OFFSET_7 -60 mV"), .TAU_TOP(MIDDLE), .OFFSET_TOP(-0.06), .FIRST_PASS(6))
        offset_low (case_failures[5], case_finished[5]);

    // rst_n falls after the strobe of a test cycle, at code 7 with its pass not yet read
    navmdac_logic_case #(.NAME("reset at code 7"), .TAU_TOP(MIDDLE), .FIRST_PASS(7), .RESET_AT(7))
        reset_7 (case_failures[6], case_finished[6]);
    navmdac_logic_case #(.NAME("reset at code 15"), .TAU_TOP(TOO_SLOW), .FIRST_PASS(16), .RESET_AT(15))
        reset_15 (case_failures[7], case_finished[7]);

    // 20 MS/s, where w falls from 12.99 ns to 5.81 ns
    navmdac_logic_case #(.NAME("20 MS/s, first pass at code 11"), .PERIOD(50.0), .TAU_TOP(MIDDLE), .FIRST_PASS(11))
        fast_clock (case_failures[8], case_finished[8]);
    navmdac_logic_case #(.NAME("20 MS/s, no pass"), .PERIOD(50.0), .TAU_TOP(SLOW), .FIRST_PASS(16))
        fast_clock_no_pass (case_failures[9], case_finished[9]);

    function automatic bit all_finished();
        foreach (case_finished[index])
            if (!case_finished[index]) return 1'b0;
        return 1'b1;
    endfunction

    // A case that has not finished by the time-out counts as one failure more.
    initial begin
        while (!all_finished() && $realtime < TIMEOUT) #100.0;

        failures = 0;
        foreach (case_failures[index]) begin
            failures += case_failures[index];
            if (!case_finished[index]) begin
                failures++;
                $display("FAIL case %0d did not finish within %0.0f ns", index, TIMEOUT);
            end
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
