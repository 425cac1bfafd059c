// Read path driver
`timescale 1ns/1ps

module tb_read;

    logic wclk = 1'b0;
    logic qclk = 1'b1;
    logic rst = 1'b1;
    logic [3:0] slip;
    logic [3:0] nibble = 4'd0;
    logic nibble_valid = 1'b0;
    logic word_valid;
    logic [15:0] word;
    logic locked;
    logic [31:0] err_count;
    logic [31:0] bit_count;
    logic [3:0] stream [0:4095];
    string path;
    int count;
    logic watch = 1'b0;

    // Run both clocks from one source, rising together every word
    always #0.25 qclk = ~qclk;
    always #1.0  wclk = ~wclk;

    rx_gearbox gearbox (.wclk(wclk), .qclk(qclk), .rst(rst), .slip(slip),
                        .nibble_valid(nibble_valid), .nibble(nibble),
                        .valid(word_valid), .word(word));
    prbs7_chk check (.clk(wclk), .rst(rst), .valid(word_valid), .word(word),
                       .locked(locked), .err_count(err_count), .bit_count(bit_count));

    // Log every word the checker takes
    always @(posedge wclk) if (!rst && word_valid) $display("R %04h", word);

    // Flag any unknown output once reset has been seen.
    // Icarus 13 can return 1 from $isunknown of a concatenation of known values, so reduce with xor.
    always @(negedge qclk)
        if (watch && (^{word_valid, word, locked, err_count, bit_count}) === 1'bx)
            $error("unknown output at %0t", $time);

    // Feed the nibbles between qclk edges, the first one taken on a word edge.
    // Waiting on time rather than on qclk avoids a race with the word edge.
    initial begin
        if (!$value$plusargs("slip=%d", slip)) slip = 4'd0;
        if (!$value$plusargs("count=%d", count)) $fatal(1, "no nibble count");
        if (!$value$plusargs("nibbles=%s", path)) $fatal(1, "no nibble file");
        $readmemh(path, stream, 0, count - 1);
        repeat (4) @(posedge wclk);
        watch <= 1'b1;
        rst <= 1'b0;
        @(posedge wclk);
        #1.75;
        for (int i = 0; i < count; i++) begin
            nibble <= stream[i];
            nibble_valid <= 1'b1;
            #0.5;
        end
        nibble <= 4'd0;
        nibble_valid <= 1'b0;
        repeat (4) @(posedge wclk);
        @(negedge wclk);
        $display("LOCKED %0d", locked);
        $display("MISSED %0d", err_count);
        $display("BITS %0d", bit_count);
        $display("DONE");
        $finish;
    end

endmodule
