// URBIS encoder for d_cosim

`timescale 1ns / 1ps

// Pack every port into one vector each, because vlnggen reorders separate ports.
module urbis_enc_cosim (
    input  logic [24:0] din,
    output logic [5:0]  dout
);

    urbis_enc encoder (
        .clk    (din[23]),
        .rst_n  (din[24]),
        .coarse (din[6:0]),
        .fine   (din[22:7]),
        .code   (dout)
    );

endmodule
