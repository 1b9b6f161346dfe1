// URBIS encoder reset test

`timescale 1ns / 1ps

module enc_reset_tb;

    localparam int DEPTH = 1024;
    localparam int UNKNOWN_CYCLES = 3;
    localparam int RESET_CYCLES = 3;
    localparam int RELEASE_ROW = 2;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic [6:0]  coarse = 'x;
    logic [15:0] fine = 'x;
    wire  [5:0]  code;

    logic [23:0] rows [DEPTH];
    string       path;
    int          count;
    int          checks = 0;
    logic        checking = 1'b0;

    urbis_enc dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .coarse (coarse),
        .fine   (fine),
        .code   (code)
    );

    // 20 MHz clock, running from the start
    always #25 clk = ~clk;

    // read the code 1 ns after every edge
    always @(clk) begin
        #1;
        if (!checking)
            $display("before %0d %b", $time, code);
        else begin
            $display("%s %0d %b", clk ? "rise" : "fall", $time, code);
            checks++;
        end
    end

    initial begin
        if (!$value$plusargs("vectors=%s", path) || !$value$plusargs("count=%d", count))
            $fatal(1, "usage: +vectors=FILE +count=N");
        if (count <= RELEASE_ROW || count > DEPTH)
            $fatal(1, "count %0d is outside %0d to %0d", count, RELEASE_ROW + 1, DEPTH);
        $readmemh(path, rows, 0, count - 1);

        // assert reset with every input unknown
        repeat (UNKNOWN_CYCLES) @(posedge clk);
        #5 rst_n = 1'b0;
        checking = 1'b1;
        #1 $display("assert %0d %b", $time, code);
        checks++;
        repeat (RESET_CYCLES) @(posedge clk);

        // drive known samples, coarse ahead of the rising edge and fine after it
        for (int k = 0; k < count; k++) begin
            @(negedge clk);
            #5 if (k == RELEASE_ROW)
                rst_n = 1'b1;
            #7.5 coarse = rows[k][22:16];
            @(posedge clk);
            #12.5 fine = rows[k][15:0];
        end

        // let the last sample reach the output
        repeat (2) @(posedge clk);
        #10 $display("end %0d", checks);
        $finish;
    end

endmodule
