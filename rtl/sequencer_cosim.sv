// Sequencer for ngspice d_cosim
`timescale 1ns / 1ps
module sequencer_cosim (
    input  logic [4:0]  din,
    output logic [26:0] dout
);

    // fast, pre, sel_cal[1] and sel_in[0]
    localparam logic [26:0] RESET_HIGH = 27'h300_2001;

    logic [26:0] lines;

    sequencer core (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .range_hi (din[2]),
        .en       (din[3]),
        .alarm_in (din[4]),
        .sel_in   (lines[11:0]),
        .sel_cal  (lines[23:12]),
        .pre      (lines[24]),
        .fast     (lines[25]),
        .alarm    (lines[26])
    );

    // d_cosim starts every output at 0 in the operating point, so the lines that are high in reset leave
    // inverted, and the bench's bridge inverts them back. The operating point then starts in reset.
    assign dout = lines ^ RESET_HIGH;

endmodule
