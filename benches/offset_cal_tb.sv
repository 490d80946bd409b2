// offset_cal on the data slicers' words derived from transistor runs, one row of words per offset code
`timescale 1ns / 1ps

module tb;
    parameter int WORDS = 8;
    localparam int CODES = 64;
    localparam int BOUND = 40000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [15:0] data;
    logic [5:0]  os;
    logic        busy, done, fail_saturated, fail_signal, reached_low, reached_high;

    logic [15:0] words [0:CODES*WORDS-1];
    int          position = 0;
    int          cycles = 0;
    string       path;

    offset_cal dut (
        .clk(clk), .rst_n(rst_n), .start(start), .data(data), .os(os), .busy(busy), .done(done),
        .fail_saturated(fail_saturated), .fail_signal(fail_signal),
        .reached_low(reached_low), .reached_high(reached_high)
    );

    always #4 clk = ~clk;

    // the slicers see the code on os at once
    assign data = words[os * WORDS + position];

    always @(posedge clk) position <= (position + 1) % WORDS;

    initial begin
        if (!$value$plusargs("words=%s", path)) begin
            $display("offset_cal error: no +words= file");
            $finish;
        end
        $readmemh(path, words);
        for (int i = 0; i < CODES * WORDS; i++) begin
            if ($isunknown(words[i])) begin
                $display("offset_cal error: word %0d of %s is missing", i, path);
                $finish;
            end
        end

        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        while (!done && cycles < BOUND) begin
            @(negedge clk);
            cycles++;
        end
        if (!done) begin
            $display("offset_cal timeout after %0d cycles", cycles);
            $finish;
        end

        $display("offset_cal os = %0d", os);
        $display("offset_cal fail_saturated = %0d", fail_saturated);
        $display("offset_cal fail_signal = %0d", fail_signal);
        $display("offset_cal reached_low = %0d", reached_low);
        $display("offset_cal reached_high = %0d", reached_high);
        $display("offset_cal cycles = %0d", cycles);
        $finish;
    end
endmodule
