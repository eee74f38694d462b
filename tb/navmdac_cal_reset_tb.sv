// Reset test of navmdac_cal: outputs known one clock after reset, whatever the inputs did before

`timescale 1ns / 1ps

// One copy of the logic from power-up, every register unknown. Before reset, rst_n sits
// at RESET_BEFORE. The clock runs throughout, or sits at CLOCK_HELD until 50 ns ahead of
// the release of rst_n, and cmp_cal sits at COMPARATOR to the end.
module navmdac_cal_reset_case #(
    parameter logic RESET_BEFORE = 1'bx,
    parameter bit   CLOCK_RUNS   = 1'b0,
    parameter logic CLOCK_HELD   = 1'bx,
    parameter logic COMPARATOR   = 1'bx
) (
    output int unknown,
    output bit finished
);

    localparam real PERIOD = 100.0;
    localparam real RESET_FALL = 250.0;
    localparam real CLOCK_START = 500.0;
    localparam real RESET_RISE = 550.0;

    logic free_clock = 1'b1;
    logic clock_started = 1'b0;
    logic clk;
    logic rst_n;
    logic cmp_cal;
    logic [3:0] trim;
    logic cal, test, done, flag;
    logic [7:0] outputs;

    navmdac_cal logic_under_test (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp_cal(cmp_cal),
        .trim   (trim),
        .cal    (cal),
        .test   (test),
        .done   (done),
        .flag   (flag)
    );

    always #(PERIOD / 2.0) free_clock = ~free_clock;
    assign clk = (CLOCK_RUNS || clock_started) ? free_clock : CLOCK_HELD;

    initial begin
        unknown = 0;
        finished = 1'b0;
        rst_n = RESET_BEFORE;
        cmp_cal = COMPARATOR;

        #(RESET_FALL) rst_n = 1'b0;
        #(CLOCK_START - RESET_FALL) clock_started = 1'b1;
        #(RESET_RISE - CLOCK_START) rst_n = 1'b1;

        // one clock after the release
        @(posedge clk);
        #1.0;
        outputs = {trim, cal, test, done, flag};
        for (int index = 0; index < 8; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown++;
        if (unknown > 0)
            $display("rst_n before %b, clock running %b or held at %b, cmp_cal %b: outputs %b",
                     RESET_BEFORE, CLOCK_RUNS, CLOCK_HELD, COMPARATOR, outputs);
        finished = 1'b1;
    end

endmodule


module navmdac_cal_reset_tb;

    function automatic logic level(input int index);
        return index == 0 ? 1'b0 : index == 1 ? 1'b1 : 1'bx;
    endfunction

    localparam int CASES = 3 * 4 * 3;

    int case_unknown[CASES];
    bit case_finished[CASES];
    int unknown_outputs;

    // rst_n before reset, clock before and during reset (running, 0, 1, X), cmp_cal
    for (genvar reset_level = 0; reset_level < 3; reset_level++) begin : reset_before
        for (genvar clock_mode = 0; clock_mode < 4; clock_mode++) begin : clock
            for (genvar comparator_level = 0; comparator_level < 3; comparator_level++) begin : comparator
                localparam int INDEX = (reset_level * 4 + clock_mode) * 3 + comparator_level;
                navmdac_cal_reset_case #(
                    .RESET_BEFORE(level(reset_level)),
                    .CLOCK_RUNS  (clock_mode == 0),
                    .CLOCK_HELD  (level(clock_mode - 1)),
                    .COMPARATOR  (level(comparator_level))
                ) reset_case (
                    case_unknown[INDEX],
                    case_finished[INDEX]
                );
            end
        end
    end

    initial begin
        #1000.0;
        unknown_outputs = 0;
        foreach (case_unknown[index]) begin
            // an unfinished case counts all eight output bits
            unknown_outputs += case_finished[index] ? case_unknown[index] : 8;
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
