// Sequencer reset test
`timescale 1ns / 1ps
module reset_tb;

    localparam int HALF_NS = 2000;
    localparam int EDGES = 4 * 2 * 12 * 2;

    logic        clk;
    logic        rst_n;
    logic        en;
    logic        range_hi;
    logic        alarm_in;
    logic        alarm;
    logic [11:0] sel_in;
    logic [11:0] sel_cal;
    logic        pre;
    logic        fast;
    int          unknown_outputs;
    int          edges;

    sequencer dut (.*);

    // Count the output bits that are X or Z
    function automatic int unknown_bits();
        logic [26:0] lines;
        int count;
        lines = {alarm, fast, pre, sel_cal, sel_in};
        count = 0;
        for (int bit_index = 0; bit_index < 27; bit_index++)
            if ($isunknown(lines[bit_index])) count++;
        return count;
    endfunction

    // Clock from time zero
    initial begin
        clk = 1'b0;
        forever #(HALF_NS) clk = ~clk;
    end

    initial begin
        // hold reset from time zero
        rst_n = 1'b0;
        en = 1'b1;
        range_hi = 1'b1;
        alarm_in = 1'b1;
        unknown_outputs = 0;
        edges = 0;
        #(7 * HALF_NS + 700);
        rst_n = 1'b1;
        $display("reset test: RST_N released at %0d ns", $time);

        // check every edge after release, with a power-down, an alarm and one RANGE change on the way
        repeat (EDGES) begin
            @(clk);
            #1;
            edges++;
            unknown_outputs += unknown_bits();
            if (edges == EDGES / 4) #(HALF_NS / 3) en = 1'b0;
            if (edges == EDGES / 4 + 5) #(HALF_NS / 2) en = 1'b1;
            if (edges == EDGES / 2) range_hi = 1'b0;
            if (edges == 3 * EDGES / 4) alarm_in = 1'b0;
        end

        $display("reset test: %0d edges checked after release", edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
