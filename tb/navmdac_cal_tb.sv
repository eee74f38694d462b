// Directed test of navmdac_cal

`timescale 1ns / 1ps

module navmdac_cal_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp_cal = 1'b0;
    logic [3:0] trim;
    logic       cal;
    logic       test;
    logic       done;
    logic       flag;

    int passed = 0;
    int failed = 0;

    // comparator stand-in
    int  pass_code = 16;
    bit  settle_only = 1'b0;
    bit  in_test = 1'b0;

    navmdac_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp_cal(cmp_cal),
        .trim   (trim),
        .cal    (cal),
        .test   (test),
        .done   (done),
        .flag   (flag)
    );

    // p1 is high for 47 ns of every 100 ns
    always begin
        #47 clk = 1'b0;
        #53 clk = 1'b1;
    end

    // The comparator answers for the code it sees. With settle_only set it fires in
    // settle cycles alone, which the logic must ignore.
    always @(posedge clk) begin
        #60;
        if (settle_only)
            cmp_cal = cal && !in_test;
        else
            cmp_cal = cal && (trim >= pass_code);
    end

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %t: %s", $realtime, what);
        end
    endtask

    task automatic check_known(input string where);
        check((^{trim, cal, test, done, flag}) !== 1'bx,
              $sformatf("unknown output %s: trim %b cal %b test %b done %b flag %b", where, trim, cal, test, done, flag));
    endtask

    // Resets the logic, runs a search that first passes at pass_at (16 for never), and
    // checks the code kept, the flag and the edge on which done rises.
    task automatic run_case(input int pass_at, input bit settle_fires, input int keep, input bit flag_expected,
                            input int edges_expected, input string name);
        int edges;
        int expected_code;
        bit seen_done;

        pass_code   = pass_at;
        settle_only = settle_fires;
        in_test     = 1'b0;

        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check({trim, cal, test, done, flag} === 8'b0, $sformatf("%s: outputs in reset %b", name, {trim, cal, test, done, flag}));

        repeat (2) @(posedge clk);
        #1;
        check({trim, cal, test, done, flag} === 8'b0,
              $sformatf("%s: outputs held in reset %b", name, {trim, cal, test, done, flag}));

        @(negedge clk);
        rst_n = 1'b1;

        edges = 0;
        seen_done = 1'b0;
        expected_code = 0;
        while (!seen_done && edges < 40) begin
            @(posedge clk);
            #1;
            edges++;
            check_known($sformatf("%s, edge %0d", name, edges));
            if (done) begin
                seen_done = 1'b1;
            end else begin
                // odd edges open a settle cycle, even ones a test cycle
                in_test = (edges % 2 == 0);
                expected_code = (edges - 1) / 2;
                check(cal === 1'b1, $sformatf("%s: cal low during the search at edge %0d", name, edges));
                check(test === in_test, $sformatf("%s: test %b at edge %0d, expected %b", name, test, edges, in_test));
                check(trim === expected_code[3:0], $sformatf("%s: trim %0d at edge %0d, expected %0d", name, trim, edges,
                                                             expected_code));
            end
        end
        in_test = 1'b0;

        check(seen_done, $sformatf("%s: done never rose", name));
        check(edges == edges_expected, $sformatf("%s: done rose at edge %0d, expected %0d", name, edges, edges_expected));
        check(trim === keep[3:0], $sformatf("%s: kept trim %0d, expected %0d", name, trim, keep));
        check(flag === flag_expected, $sformatf("%s: flag %b, expected %b", name, flag, flag_expected));
        check(cal === 1'b0, $sformatf("%s: cal still high after done", name));
        check(test === 1'b0, $sformatf("%s: test still high after done", name));
        $display("%s: trim %0d, flag %b, done at edge %0d", name, trim, flag, edges);

        // everything holds after done, whatever the comparator does
        pass_code = 0;
        repeat (8) begin
            @(posedge clk);
            #1;
            check_known($sformatf("%s, after done", name));
            check({trim, cal, test, done, flag} === {keep[3:0], 1'b0, 1'b0, 1'b1, flag_expected},
                  $sformatf("%s: outputs moved after done: %b", name, {trim, cal, test, done, flag}));
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #10;
        run_case(0, 1'b0, 1, 1'b0, 3, "pass at code 0");
        run_case(7, 1'b0, 8, 1'b0, 17, "pass at code 7");
        run_case(15, 1'b0, 15, 1'b0, 33, "pass at code 15");
        run_case(16, 1'b0, 15, 1'b1, 33, "no pass");
        run_case(16, 1'b1, 15, 1'b1, 33, "comparator high in settle cycles only");

        // reset in the middle of a search
        pass_code = 16;
        settle_only = 1'b0;
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (9) @(posedge clk);
        #1;
        check(trim === 4'd4 && cal === 1'b1, $sformatf("mid-search: trim %0d cal %b before the reset", trim, cal));
        #20;
        rst_n = 1'b0;
        #1;
        check({trim, cal, test, done, flag} === 8'b0, $sformatf("asynchronous reset: outputs %b", {trim, cal, test, done, flag}));
        #20;
        rst_n = 1'b1;

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
