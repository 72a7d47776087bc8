// Decoder wrapper for d_cosim

`timescale 1ns / 1ps

// Keep each output vector within 32 bits, because the vlnggen shim misreads the
// bits above 31 of a wider port.
module dac_decoder_cosim (
    input  logic [9:0]  pins_in,
    output logic [30:0] therm_out,
    output logic [2:0]  bin_out
);

    dac_decoder decoder (
        .clk   (pins_in[0]),
        .rst_n (pins_in[9]),
        .code  (pins_in[8:1]),
        .therm (therm_out),
        .bin   (bin_out)
    );

endmodule
