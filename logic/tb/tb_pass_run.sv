// Pass-run driver
`timescale 1ns/1ps

module tb_pass_run;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       clear = 1'b0;
    logic       step = 1'b0;
    logic       pass = 1'b0;
    logic [7:0] code = 8'd0;
    logic [8:0] best_length;
    logic [7:0] centre;
    string      passes;

    always #1.0 clk = ~clk;

    pass_run #(.WIDTH(8)) dut (.clk(clk), .rst_n(rst_n), .clear(clear), .step(step), .pass(pass),
                               .code(code), .best_length(best_length), .centre(centre));

    // Step one code a cycle from a string of '#' (pass) and '.' (fail)
    initial begin
        if (!$value$plusargs("passes=%s", passes)) $fatal(1, "no pass string");
        if (passes.len() < 1 || passes.len() > 256) $fatal(1, "pass string of %0d codes", passes.len());
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        for (int k = 0; k < passes.len(); k++) begin
            if (passes[k] != "#" && passes[k] != ".") $fatal(1, "bad character at %0d", k);
            step = 1'b1;
            pass = (passes[k] == "#");
            code = k;
            @(negedge clk);
        end
        step = 1'b0;
        @(negedge clk);
        $display("LENGTH %0d", best_length);
        $display("CENTRE %0d", centre);
        $display("DONE");
        $finish;
    end

endmodule
