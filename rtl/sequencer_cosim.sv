// Sequencer for ngspice d_cosim
`timescale 1ns / 1ps
module sequencer_cosim (
    input  logic [2:0]  din,
    output logic [25:0] dout
);

    sequencer core (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .range_hi (din[2]),
        .sel_in   (dout[11:0]),
        .sel_cal  (dout[23:12]),
        .pre      (dout[24]),
        .fast     (dout[25])
    );

endmodule
