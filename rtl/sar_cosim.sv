// Co-simulation wrapper: d_cosim maps one input and one output vector, because vlnggen reorders ports.
// idle and en leave inverted, so the all-zero vector that d_cosim shows before its first
// evaluation is already the idle state and the operating point sees closed top switches.
/* verilator lint_off DECLFILENAME */
module sar_cosim (
    input  logic [3:0]  din,
    output logic [26:0] dout
);

    logic       sample, idle, strobe, sleep, en, lift, drdy;
    logic [9:0] dac, code;

    sar_logic logic_core (
        .clk   (din[3]),
        .rst_n (din[2]),
        .pd    (din[1]),
        .cmp   (din[0]),
        .sample(sample),
        .idle  (idle),
        .strobe(strobe),
        .sleep (sleep),
        .en    (en),
        .lift  (lift),
        .dac   (dac),
        .dout  (code),
        .drdy  (drdy)
    );

    assign dout = {sample, ~idle, strobe, sleep, ~en, lift, dac, code, drdy};

endmodule
