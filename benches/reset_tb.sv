// ctrl from power-up with every register and EN unknown, through EN low and a start-up
`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF_NS = 976.5625;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic range_in = 1'bx;
    wire  bias_en, hold, holdb, rst, rstb, range_q, range_qb;
    int   unknown = 0;

    ctrl dut (
        .clk(clk), .en(en), .range_in(range_in),
        .bias_en(bias_en), .hold(hold), .holdb(holdb), .rst(rst), .rstb(rstb),
        .range_q(range_q), .range_qb(range_qb)
    );

    always #(HALF_NS) clk = ~clk;

    task automatic check(input string at);
        logic [6:0] outputs;
        outputs = {bias_en, hold, holdb, rst, rstb, range_q, range_qb};
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if ($isunknown(outputs[bit_index])) unknown++;
        if ($isunknown(outputs))
            $display("reset_tb: %s: bias_en %b hold %b holdb %b rst %b rstb %b range_q %b range_qb %b",
                     at, bias_en, hold, holdb, rst, rstb, range_q, range_qb);
    endtask

    // Outputs are checked at two points: with EN low after four clock edges, and 20 edges after EN rises.
    initial begin
        repeat (3) @(negedge clk);
        #(HALF_NS / 3) en = 1'b0;
        range_in = 1'b0;
        repeat (4) @(negedge clk);
        check("EN low");

        #(HALF_NS / 3) en = 1'b1;
        repeat (20) @(negedge clk);
        check("after the start-up");

        $display("reset_tb: %0d unknown", unknown);
        $finish;
    end

endmodule
