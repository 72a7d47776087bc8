// Model bench: play a code sequence

`timescale 1ns / 1ps

module model_play;

    // Clock as in the transistor benches: rising edges at k * 5 ns, falling edge 0 at 22.5 ns
    localparam real PERIOD = 5.0;
    localparam int  EARLY_FALLS = 4;
    localparam real RESET_START = 2.0;
    localparam real RESET_RELEASE = 12.5;
    localparam int  MAX_WORDS = 65536;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pd = 1'b0;
    logic [7:0] code;
    real        outp, outn, mean_p, mean_n;

    logic [7:0] words [MAX_WORDS];
    int         count;
    int         falls = 0;
    integer     out;

    dac_model dut (.clk, .rst_n, .pd, .code, .outp, .outn, .mean_p, .mean_n);

    // Read the sequence
    initial begin : read_words
        reg [8*256-1:0] codes_path, out_path;

        if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "model_play: give +codes=FILE +out=FILE");
        if (!$value$plusargs("words=%d", count) || count < 1 || count > MAX_WORDS)
            $fatal(1, "model_play: give +words=N, 1 to %0d", MAX_WORDS);
        for (int i = 0; i < count; i++)
            words[i] = 8'bx;
        $readmemh(codes_path, words, 0, count - 1);
        for (int i = 0; i < count; i++)
            if ($isunknown(words[i]))
                $fatal(1, "model_play: %0s holds fewer than %0d words", codes_path, count);
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "model_play: cannot write %0s", out_path);
        $fdisplay(out, "word code mean_p mean_n outp outn");
        code = words[0];
    end

    // Pulse the reset and run the clock as the transistor benches do
    initial begin
        #(RESET_START) rst_n = 1'b0;
        #(RESET_RELEASE - RESET_START) rst_n = 1'b1;
    end

    initial
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
            #(PERIOD / 2.0);
        end

    // Apply word w at falling edge w - 1, and record at falling edge w + 2 the period it filled
    always @(negedge clk) begin : step
        int fall;

        #0;
        fall = falls - EARLY_FALLS;
        if (fall >= -1 && fall + 1 < count)
            code = words[fall + 1];
        if (fall >= 2) begin
            $fdisplay(out, "%0d %0d %.12e %.12e %.12e %.12e", fall - 2, words[fall - 2],
                      mean_p, mean_n, outp, outn);
            if (fall - 2 == count - 1) begin
                $fclose(out);
                $finish;
            end
        end
        falls++;
    end

endmodule
