// Stage model on the transistor benches' clock: the calibration search, or conversions at a fixed code

`timescale 1ns / 1ps

module navmdac_model_tb #(
    parameter real GAIN_TOP     = 3.98,
    parameter real GAIN_POWER   = 0.0,
    parameter real TAU_TOP      = 2.0,
    parameter real TAU_POWER    = 1.0,
    parameter real SLEW_TOP     = 0.5,
    parameter real SLEW_POWER   = 1.0,
    parameter real OFFSET       = 0.0,
    parameter real START        = 2.0,
    parameter real OFFSET_1     = 0.0,
    parameter real OFFSET_2     = 0.0,
    parameter real OFFSET_3     = 0.0,
    parameter real OFFSET_4     = 0.0,
    parameter real OFFSET_5     = 0.0,
    parameter real OFFSET_6     = 0.0,
    parameter real OFFSET_7     = 0.0,
    parameter real PERIOD       = 100.0,
    parameter real PHASE        = 47.0,
    parameter real STROBE_AT    = 60.0,
    parameter real SUPPLY       = 1.8,
    parameter int  SEARCH       = 0,
    parameter int  CODE         = 15,
    parameter int  RESET_CYCLES = 2
);

    // The bench's sources have 0.3 ns edges, so every logic edge sits at their midpoint.
    localparam real EDGE = 0.15;
    localparam real COMMON = 0.9;
    localparam int  MAX_CYCLES = 200;

    real  vinp, vinn, voutp, voutn, vrefp, vrefn, vdd, vss;
    logic p1 = 1'b0, p1e = 1'b0, p2 = 1'b0, p2e = 1'b0, cal_strobe = 1'b0;
    logic cmp_cal, d2, d1, d0;
    logic rst_n = 1'b0;
    logic [3:0] trim;
    logic cal, cal_test, done, flag;

    real inputs[MAX_CYCLES], tops[MAX_CYCLES], bottoms[MAX_CYCLES];
    int  cycles;

    navmdac_stage_model #(
        .GAIN_TOP(GAIN_TOP), .GAIN_POWER(GAIN_POWER), .TAU_TOP(TAU_TOP), .TAU_POWER(TAU_POWER),
        .SLEW_TOP(SLEW_TOP), .SLEW_POWER(SLEW_POWER), .OFFSET(OFFSET), .START(START),
        .OFFSET_1(OFFSET_1), .OFFSET_2(OFFSET_2), .OFFSET_3(OFFSET_3), .OFFSET_4(OFFSET_4),
        .OFFSET_5(OFFSET_5), .OFFSET_6(OFFSET_6), .OFFSET_7(OFFSET_7)
    ) stage (
        .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn), .vrefp(vrefp), .vrefn(vrefn),
        .p1(p1), .p1e(p1e), .p2(p2), .p2e(p2e), .cal_strobe(cal_strobe), .cal(cal), .cal_test(cal_test),
        .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
        .cmp_cal(cmp_cal), .d2(d2), .d1(d1), .d0(d0), .vdd(vdd), .vss(vss)
    );

    // calibration logic, or a fixed code
    generate
        if (SEARCH) begin : search
            navmdac_cal logic_under_test (
                .clk(p1), .rst_n(rst_n), .cmp_cal(cmp_cal), .trim(trim), .cal(cal), .test(cal_test),
                .done(done), .flag(flag)
            );
        end else begin : fixed
            assign trim = CODE[3:0];
            assign cal = 1'b0;
            assign cal_test = 1'b0;
            assign done = 1'b0;
            assign flag = 1'b0;
        end
    endgenerate

    // inputs, one cycle a line: vin, vrefp, vrefn
    initial begin
        string path;
        int    file, count;
        real   vin, top, bottom;

        if (!$value$plusargs("inputs=%s", path)) begin
            $display("ERROR no +inputs file given");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR cannot open %s", path);
            $finish;
        end
        cycles = 0;
        while (cycles < MAX_CYCLES && !$feof(file)) begin
            count = $fscanf(file, "%f %f %f\n", vin, top, bottom);
            if (count == 3) begin
                inputs[cycles] = vin;
                tops[cycles] = top;
                bottoms[cycles] = bottom;
                cycles++;
            end else if (count > 0) begin
                $display("ERROR input line %0d is garbled", cycles + 1);
                $finish;
            end else begin
                break;
            end
        end
        $fclose(file);
        if (cycles == 0) begin
            $display("ERROR %s holds no input", path);
            $finish;
        end
    end

    // input steps just after each p1 rise, as in the transistor benches
    initial begin
        vdd = SUPPLY;
        vss = 0.0;
        #0;
        vinp = COMMON + inputs[0] / 2.0;
        vinn = COMMON - inputs[0] / 2.0;
        vrefp = tops[0];
        vrefn = bottoms[0];
        for (int cycle = 1; cycle < cycles; cycle++) begin
            #(cycle * PERIOD + 0.5 + EDGE - $realtime);
            vinp = COMMON + inputs[cycle] / 2.0;
            vinn = COMMON - inputs[cycle] / 2.0;
            vrefp = tops[cycle];
            vrefn = bottoms[cycle];
        end
    end

    // phases
    initial begin
        #(EDGE);
        forever begin
            p1 = 1'b1;
            #(PHASE) p1 = 1'b0;
            #(PERIOD - PHASE);
        end
    end

    initial begin
        #(EDGE);
        forever begin
            p1e = 1'b1;
            #(PHASE - 1.0) p1e = 1'b0;
            #(PERIOD - PHASE + 1.0);
        end
    end

    initial begin
        #(PERIOD / 2.0 + EDGE);
        forever begin
            p2 = 1'b1;
            #(PHASE) p2 = 1'b0;
            #(PERIOD - PHASE);
        end
    end

    initial begin
        #(PERIOD / 2.0 + EDGE);
        forever begin
            p2e = 1'b1;
            #(PHASE - 1.0) p2e = 1'b0;
            #(PERIOD - PHASE + 1.0);
        end
    end

    // The strobe stays high into the next cycle, falling 5 ns after its p1 rise.
    initial begin
        #(STROBE_AT + EDGE);
        forever begin
            cal_strobe = 1'b1;
            #(PERIOD + 5.0 - STROBE_AT) cal_strobe = 0;
            #(STROBE_AT - 5.0);
        end
    end

    // Residues are read where the transistor benches read them: at the start of the p2e fall,
    // and the code 2 ns after the next p1 rise.
    initial begin
        #1;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            #(cycle * PERIOD + PERIOD / 2.0 + PHASE - 1.0 - $realtime);
            $display("residue %0d %.9f", cycle, voutp - voutn);
            #(cycle * PERIOD + PERIOD + 2.0 - $realtime);
            $display("code %0d %0d", cycle, {d2, d1, d0});
        end
        if (!SEARCH) $finish;
    end

    // search from reset
    initial begin
        if (SEARCH) begin
            #((RESET_CYCLES - 0.5) * PERIOD + EDGE) rst_n = 1'b1;
            $display("release %.4f", $realtime);
            fork
                begin
                    @(posedge done);
                    $display("done %.4f", $realtime);
                    #(PERIOD / 2.0);
                    $display("kept %0d %0d", trim, flag);
                end
                begin
                    wait (cycles > 0);
                    #(cycles * PERIOD - $realtime);
                    $display("done never, trim %0d flag %0d", trim, flag);
                end
            join_any
            $finish;
        end
    end

endmodule
