// navmdac_cal with one input and one output vector, for ngspice's d_cosim

`timescale 1ns / 1ps

module navmdac_cal_cosim (
    input  logic [2:0] in_bits,
    output logic [7:0] out_bits
);

    logic [3:0] trim;
    logic       cal;
    logic       test;
    logic       done;
    logic       flag;

    navmdac_cal cal_logic (
        .clk    (in_bits[2]),
        .rst_n  (in_bits[1]),
        .cmp_cal(in_bits[0]),
        .trim   (trim),
        .cal    (cal),
        .test   (test),
        .done   (done),
        .flag   (flag)
    );

    assign out_bits = {trim, cal, test, done, flag};

endmodule
