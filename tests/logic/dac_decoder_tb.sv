// Decoder testbench

`timescale 1ns / 1ps

module dac_decoder_tb;

    localparam int PERIOD_NS = 5;
    localparam int RANDOM_CODES = 1000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  code = 8'd0;
    logic [30:0] therm;
    logic [2:0]  bin;

    int          failures = 0;
    int          seed = 1;
    logic [7:0]  history [0:1];

    dac_decoder dut (.clk, .rst_n, .code, .therm, .bin);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    function automatic logic [33:0] reference(input logic [7:0] value);
        logic [30:0] lines;
        for (int k = 0; k < 31; k++)
            lines[k] = value[7:3] > k;
        return {value[2:0], lines};
    endfunction

    task automatic expect_code(input logic [7:0] value, input string label);
        if ($isunknown(bin) || $isunknown(therm)) begin
            failures++;
            $display("FAIL %s: unknown output bin=%b therm=%b at %0t", label, bin, therm, $time);
        end else if ({bin, therm} !== reference(value)) begin
            failures++;
            $display("FAIL %s: expected code %0d, got bin=%b therm=%b at %0t", label, value, bin, therm, $time);
        end
    endtask

    // Apply a code at the falling edge and check the one from two rising edges before
    task automatic step(input logic [7:0] value, input string label);
        @(negedge clk);
        expect_code(history[1], label);
        code = value;
        history[1] = history[0];
        history[0] = value;
    endtask

    initial begin
        // Check the asynchronous reset before any clock edge
        $display("reset: asserted before the first clock edge");
        #0.5;
        rst_n = 1'b0;
        #0.5;
        expect_code(8'd128, "reset before clock");

        // Hold reset over two edges with a moving code
        code = 8'd0;
        repeat (2) begin
            @(negedge clk);
            code = ~code;
            expect_code(8'd128, "reset held");
        end
        history[0] = code;
        history[1] = 8'd128;
        rst_n = 1'b1;

        // Walk every code upwards then downwards
        $display("exhaustive: 512 codes");
        for (int value = 0; value < 256; value++)
            step(8'(value), "exhaustive up");
        for (int value = 255; value >= 0; value--)
            step(8'(value), "exhaustive down");

        // Apply random codes
        $display("random: %0d codes, seed %0d", RANDOM_CODES, seed);
        repeat (RANDOM_CODES)
            step(8'($random(seed)), "random");

        // Assert reset between edges and release it before a sampling edge
        $display("reset: asserted during operation");
        step(8'd255, "before reset");
        #1;
        rst_n = 1'b0;
        #0.1;
        expect_code(8'd128, "reset while running");
        @(negedge clk);
        expect_code(8'd128, "reset while running");
        code = 8'd3;
        rst_n = 1'b1;
        history[0] = 8'd3;
        history[1] = 8'd128;
        step(8'd250, "after reset");
        step(8'd5, "after reset");
        step(8'd5, "after reset");
        step(8'd5, "after reset");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
