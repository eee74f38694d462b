// Real-number model of one navmdac stage, with the ports of the transistor stage.
// The flash decides the code on the ladder's thresholds at p1e falling, and in p2 the
// residue moves from zero toward 4(Vin - Vdac) with the stage's gain, first at the slew
// rate and then with one time constant. Gain, time constant and slew rate follow the
// amplifier's bias current, which the trim code sets. With cal high the stage runs the
// calibration test instead, and cmp_cal reports whether the residue has reached the
// top comparator's tap when cal_strobe rises.

`timescale 1ns / 1ps

module navmdac_stage_model #(
    // parameter       value    unit  meaning
    parameter real GAIN_TOP    = 3.98,  //        residue gain at trim 15
    parameter real GAIN_POWER  = 0.0,   //        gain deficit 4 - gain goes as current^-GAIN_POWER
    parameter real TAU_TOP     = 2.0,   // ns     settling time constant at trim 15
    parameter real TAU_POWER   = 1.0,   //        time constant goes as current^-TAU_POWER
    parameter real SLEW_TOP    = 0.5,   // V/ns   differential slew rate at trim 15
    parameter real SLEW_POWER  = 1.0,   //        slew rate goes as current^SLEW_POWER
    parameter real OFFSET      = 0.0,   // V      residue offset at the output
    parameter real START       = 2.0,   // ns     from the p2 rise to the start of the residue's move
    parameter real OFFSET_1    = 0.0,   // V      comparator offsets, input referred, bottom to top
    parameter real OFFSET_2    = 0.0,
    parameter real OFFSET_3    = 0.0,
    parameter real OFFSET_4    = 0.0,
    parameter real OFFSET_5    = 0.0,
    parameter real OFFSET_6    = 0.0,
    parameter real OFFSET_7    = 0.0,
    parameter real UPDATE      = 0.02   // ns     output update step
) (
    input  real  vinp,
    input  real  vinn,
    output real  voutp,
    output real  voutn,
    input  real  vrefp,
    input  real  vrefn,
    input  logic p1,
    input  logic p1e,
    input  logic p2,
    input  logic p2e,
    input  logic cal_strobe,
    input  logic cal,
    input  logic cal_test,
    input  logic trim3,
    input  logic trim2,
    input  logic trim1,
    input  logic trim0,
    output logic cmp_cal,
    output logic d2,
    output logic d1,
    output logic d0,
    input  real  vdd,
    input  real  vss
);

    // calibration levels, in eighths of the reference span
    localparam int TAPS_SAMPLED = 5;   // taps 13 and 3
    localparam int TOP_TAP      = 6;   // the top comparator's own tap
    localparam int SETTLE_CODE  = 6;
    localparam int TEST_CODE    = 5;

    real offsets[1:7];
    real span, sampled, target, start_value, residue, p2_start;
    real current, gain, tau, slew, step, slew_time;
    int  code, latched_code;
    logic moving;

    initial begin
        offsets = '{OFFSET_1, OFFSET_2, OFFSET_3, OFFSET_4, OFFSET_5, OFFSET_6, OFFSET_7};
        residue = 0.0;
        moving = 1'b0;
        code = 0;
        latched_code = 0;
        cmp_cal = 1'b0;
        drive();
    end

    // sample and decide at p1e falling
    always @(negedge p1e) begin
        span = vrefp - vrefn;
        if (cal) begin
            sampled = TAPS_SAMPLED * span / 8.0;
            code = cal_test ? TEST_CODE : SETTLE_CODE;
        end else begin
            sampled = vinp - vinn;
            code = 0;
            for (int k = 1; k <= 7; k++)
                if (sampled > (2 * k - 8) * span / 8.0 + offsets[k]) code = k;
        end
        if (!cal) cmp_cal = sampled > 6.0 * span / 8.0 + offsets[7];
    end

    // amplifier at this trim code, its bias current relative to trim 15
    always @(posedge p2) begin
        current = (15.0 + 2.0 * {trim3, trim2, trim1, trim0}) / 45.0;
        gain = 4.0 - (4.0 - GAIN_TOP) * current ** (-GAIN_POWER);
        tau  = TAU_TOP * current ** (-TAU_POWER);
        slew = SLEW_TOP * current ** SLEW_POWER;

        // residue target, 4(Vin - Vdac) with the stage's gain
        target = gain * (sampled - (2 * code - 7) * span / 8.0) + OFFSET;
        start_value = residue;
        p2_start = $realtime + START;
        step = target - start_value;
        slew_time = (step > slew * tau || -step > slew * tau) ? ((step > 0 ? step : -step) - slew * tau) / slew : 0.0;
        moving = 1'b1;
        latched_code = code;
    end

    // code bits, latched through p2 and held to the next p2 rise; the decode shows 5 while cal is high
    always @(posedge p2) #1 {d2, d1, d0} = cal ? 3'd5 : latched_code[2:0];

    // output reset shorts the outputs in p1
    always @(posedge p1) begin
        moving = 1'b0;
        residue = 0.0;
        drive();
    end

    // slew first, then one time constant
    always #(UPDATE) begin
        if (moving && $realtime > p2_start) begin
            if ($realtime - p2_start < slew_time)
                residue = start_value + (step > 0 ? 1.0 : -1.0) * slew * ($realtime - p2_start);
            else if (slew_time > 0.0)
                residue = target - (step > 0 ? 1.0 : -1.0) * slew * tau * $exp(-($realtime - p2_start - slew_time) / tau);
            else
                residue = target - step * $exp(-($realtime - p2_start) / tau);
            drive();
        end
    end

    // outputs about the ladder's midpoint
    task automatic drive;
        voutp = (vrefp + vrefn) / 2.0 + residue / 2.0;
        voutn = (vrefp + vrefn) / 2.0 - residue / 2.0;
    endtask

    // calibration decision on the top comparator's tap
    always @(posedge cal_strobe)
        if (cal) cmp_cal = residue > TOP_TAP * span / 8.0 + offsets[7];

endmodule
