// Row-column thermometer decoder

`timescale 1ns / 1ps

module dac_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [30:0] therm,
    output logic [2:0]  bin
);

    logic [7:0]  code_q;
    logic [1:0]  row;
    logic [2:0]  column;
    logic [3:0]  row_above;
    logic [3:0]  row_equal;
    logic [7:0]  column_above;
    logic [30:0] lines;

    // Sample the code
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            code_q <= 8'd128;
        else
            code_q <= code;

    // Decode four rows of eight columns
    assign row = code_q[7:6];
    assign column = code_q[5:3];

    always_comb begin
        for (int r = 0; r < 4; r++) begin
            row_above[r] = row > 2'(r);
            row_equal[r] = row == 2'(r);
        end
        for (int c = 0; c < 8; c++)
            column_above[c] = column > 3'(c);
        for (int k = 0; k < 31; k++)
            lines[k] = row_above[k / 8] | (row_equal[k / 8] & column_above[k % 8]);
    end

    // Register the unary and binary lines
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            therm <= 31'h0000_ffff;
            bin   <= 3'd0;
        end else begin
            therm <= lines;
            bin   <= code_q[2:0];
        end

endmodule
