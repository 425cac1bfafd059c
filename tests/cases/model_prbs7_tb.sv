// Training pattern words from prbs7_gen
`timescale 1ns/1ps

module model_prbs7_tb;

    logic clk = 1'b0;
    logic rst = 1'b1;
    logic en = 1'b0;
    logic [6:0] seed;
    logic valid;
    logic [15:0] word;

    always #1.0 clk = ~clk;

    prbs7_gen gen (.clk(clk), .rst(rst), .en(en), .seed(seed), .valid(valid), .word(word));

    logic [6:0] seeds [8] = '{7'h7f, 7'h3a, 7'h5c, 7'h11, 7'h66, 7'h2d, 7'h4b, 7'h70};

    // Print two words from every training seed
    initial begin
        for (int b = 0; b < 8; b++) begin
            seed = seeds[b];
            rst = 1'b1;
            en = 1'b0;
            repeat (2) @(posedge clk);
            #0.1 rst = 1'b0;
            en = 1'b1;
            for (int w = 0; w < 2; w++) begin
                @(posedge clk);
                #0.1 $display("P %0d %0d %04h", b, w, word);
            end
        end
        $display("DONE");
        $finish;
    end

endmodule
