// Write path driver
`timescale 1ns/1ps

module tb_write;

    logic wclk = 1'b0;
    logic qclk = 1'b1;
    logic rst = 1'b1;
    logic en = 1'b0;
    logic [6:0] seed;
    logic gen_valid;
    logic [15:0] gen_word;
    logic nibble_valid;
    logic [3:0] nibble;
    int words;
    logic watch = 1'b0;

    // Run both clocks from one source, rising together every word
    always #0.25 qclk = ~qclk;
    always #1.0  wclk = ~wclk;

    prbs7_gen gen (.clk(wclk), .rst(rst), .en(en), .seed(seed), .valid(gen_valid), .word(gen_word));
    tx_gearbox gearbox (.wclk(wclk), .qclk(qclk), .rst(rst), .valid(gen_valid), .word(gen_word),
                        .nibble_valid(nibble_valid), .nibble(nibble));

    // Log the words and the nibbles they become
    always @(posedge wclk) if (!rst && gen_valid) $display("W %04h", gen_word);
    always @(posedge qclk) if (!rst && nibble_valid) $display("N %01h", nibble);

    // Flag any unknown output once reset has been seen.
    // Icarus 13 can return 1 from $isunknown of a concatenation of known values, so reduce with xor.
    always @(negedge qclk)
        if (watch && (^{gen_valid, gen_word, nibble_valid, nibble}) === 1'bx)
            $error("unknown output at %0t", $time);

    // Send one burst
    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 7'h7f;
        if (!$value$plusargs("words=%d", words)) words = 8;
        repeat (4) @(posedge wclk);
        watch <= 1'b1;
        rst <= 1'b0;
        repeat (2) @(posedge wclk);
        en <= 1'b1;
        repeat (words) @(posedge wclk);
        en <= 1'b0;
        repeat (4) @(posedge wclk);
        $display("DONE");
        $finish;
    end

endmodule
