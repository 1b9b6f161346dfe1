// URBIS output encoder

`timescale 1ns / 1ps

module urbis_enc (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [6:0]  coarse,
    input  logic [15:0] fine,
    output logic [5:0]  code
);

    logic [6:0]  coarse_held;
    logic [15:0] fine_held;
    logic [2:0]  coarse_count;
    logic [1:0]  lowest_amp;
    logic [31:0] fine_twice;
    logic [15:0] fine_rotated;
    logic [3:0]  fine_count;
    logic [6:0]  code_sum;

    // capture coarse decision
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            coarse_held <= '0;
        else
            coarse_held <= coarse;
    end

    // capture fine decision
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            fine_held <= '0;
        else
            fine_held <= fine;
    end

    // count coarse ones
    always_comb begin
        coarse_count = '0;
        for (int i = 0; i < 7; i++)
            coarse_count = coarse_count + {2'b00, coarse_held[i]};
    end

    // find lowest amplifier in use, (2c - 1) mod 4
    assign lowest_amp = coarse_count[0] ? 2'd1 : 2'd3;

    // rotate its position to the front
    assign fine_twice   = {fine_held, fine_held};
    assign fine_rotated = fine_twice[{1'b0, lowest_amp, 2'b00} +: 16];

    // count fine ones outside the wrap
    always_comb begin
        fine_count = '0;
        for (int i = 0; i < 12; i++)
            fine_count = fine_count + {3'b000, fine_rotated[i]};
    end

    // form 8c + f, which is the code plus 3
    assign code_sum = {1'b0, coarse_count, 3'b000} + {3'b000, fine_count};

    // clip and register the code
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else if (code_sum < 7'd3)
            code <= '0;
        else if (code_sum > 7'd66)
            code <= 6'd63;
        else
            code <= 6'(code_sum - 7'd3);
    end

endmodule
