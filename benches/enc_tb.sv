// URBIS encoder testbench

`timescale 1ns / 1ps

module enc_tb;

    localparam int DEPTH = 16384;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [6:0]  coarse = '0;
    logic [15:0] fine = '0;
    logic [5:0]  code;

    logic [23:0] rows [DEPTH];
    string       path;
    int          count;
    logic [5:0]  code_rise;

    urbis_enc dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .coarse (coarse),
        .fine   (fine),
        .code   (code)
    );

    function automatic logic reset_row(int k);
        return k < count && rows[k][23];
    endfunction

    // Each input holds its sample only around its own clock edge and carries the inverted
    // sample otherwise, so a register on the wrong edge reads a wrong code.
    initial begin
        if (!$value$plusargs("vectors=%s", path) || !$value$plusargs("count=%d", count))
            $fatal(1, "usage: +vectors=FILE +count=N");
        if (count < 1 || count > DEPTH)
            $fatal(1, "count %0d is outside 1 to %0d", count, DEPTH);
        $readmemh(path, rows, 0, count - 1);

        for (int k = 0; k <= count; k++) begin
            // read the code before the rising edge
            if (k > 0)
                $display("cycle %0d %0d %0d", k - 1, code_rise, code);
            if (k == count)
                break;

            // coarse sample around the rising edge
            coarse = rows[k][22:16];
            fine   = ~fine;
            #12.5 clk = 1'b1;

            #5 if (reset_row(k))
                rst_n = 1'b0;

            // fine sample around the falling edge
            #7.5 code_rise = code;
            coarse = ~coarse;
            fine   = rows[k][15:0];
            #12.5 clk = 1'b0;

            // release reset 20 ns ahead of the rising edge
            #5 if (reset_row(k) && !reset_row(k + 1))
                rst_n = 1'b1;
            #7.5;
        end

        $display("end %0d", count);
        $finish;
    end

endmodule
