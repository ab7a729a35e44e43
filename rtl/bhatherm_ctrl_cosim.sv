`timescale 1ns / 1ps

// d_cosim maps each vector msb first onto its node list
// in:  {ckc, rst_n, en, d, trim[7:0]}
// out: {pre, run, int_rst, bs, sel[7:0], pd, valid, dout[11:0]}
module bhatherm_ctrl_cosim (
    input  logic [11:0] in_bus,
    output logic [25:0] out_bus
);

    logic        pre, run, int_rst, bs, pd, valid;
    logic [7:0]  sel;
    logic [11:0] dout;

    bhatherm_ctrl ctrl (
        .ckc    (in_bus[11]),
        .rst_n  (in_bus[10]),
        .en     (in_bus[9]),
        .d      (in_bus[8]),
        .trim   (in_bus[7:0]),
        .pre    (pre),
        .run    (run),
        .int_rst(int_rst),
        .bs     (bs),
        .sel    (sel),
        .pd     (pd),
        .dout   (dout),
        .valid  (valid)
    );

    assign out_bus = {pre, run, int_rst, bs, sel, pd, valid, dout};

endmodule
