// Pass-run driver
`timescale 1ns/1ps

module tb_pass_run;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       clear = 1'b0;
    logic       step = 1'b0;
    logic       pass = 1'b0;
    logic       last = 1'b0;
    logic [7:0] code = 8'd0;
    logic [7:0] best_start;
    logic [8:0] best_length;
    logic       best_cut;
    logic [3:0] best_tag;
    string      passes;
    int         first;

    always #1.0 clk = ~clk;

    // Each run is tagged with the low bits of its first code
    pass_run #(.WIDTH(8), .TAG_WIDTH(4)) dut (
        .clk(clk), .rst_n(rst_n), .clear(clear), .step(step), .regroup(1'b0), .pass(pass), .last(last),
        .code(code), .tag(code[3:0]), .best_start(best_start), .best_length(best_length),
        .best_cut(best_cut), .best_tag(best_tag));

    // Step one code a cycle from a string of '#' (pass) and '.' (fail), from code first on,
    // after a sweep that left runs of its own behind
    initial begin
        if (!$value$plusargs("passes=%s", passes)) $fatal(1, "no pass string");
        if (!$value$plusargs("first=%d", first)) first = 0;
        if (passes.len() < 1 || first < 0 || first + passes.len() > 256)
            $fatal(1, "pass string of %0d codes from code %0d", passes.len(), first);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        for (int k = 0; k < 8; k++) begin
            step = 1'b1;
            pass = (k != 3);
            last = (k == 7);
            code = 8'(200 + k);
            @(negedge clk);
        end
        step = 1'b0;
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        for (int k = 0; k < passes.len(); k++) begin
            if (passes[k] != "#" && passes[k] != ".") $fatal(1, "bad character at %0d", k);
            step = 1'b1;
            pass = (passes[k] == "#");
            last = (k == passes.len() - 1);
            code = 8'(first + k);
            @(negedge clk);
        end
        step = 1'b0;
        @(negedge clk);
        $display("START %0d", best_start);
        $display("LENGTH %0d", best_length);
        $display("CUT %0d", best_cut);
        $display("TAG %0d", best_tag);
        $display("DONE");
        $finish;
    end

endmodule
