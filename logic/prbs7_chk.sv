// PRBS7 checker
`timescale 1ns/1ps

module prbs7_chk (
    input  logic        clk,
    input  logic        rst,
    input  logic        valid,
    input  logic [15:0] word,
    output logic        locked,
    output logic [31:0] err_count,
    output logic [31:0] bit_count
);

    // Each bit is predicted from the seven before it, newest in bit 0
    logic [6:0] state;
    logic       primed;

    // Predict from the received bits while searching for lock
    function automatic logic [22:0] follow(input logic [6:0] start, input logic [15:0] bits);
        logic [6:0]  run;
        logic [15:0] miss;
        run = start;
        for (int k = 0; k < 16; k++) begin
            miss[k] = bits[k] ^ run[6] ^ run[5];
            run = {run[5:0], bits[k]};
        end
        return {run, miss};
    endfunction

    // Predict from the checker's own register once locked, so that one flipped bit counts once
    function automatic logic [22:0] predict(input logic [6:0] start, input logic [15:0] bits);
        logic [6:0]  run;
        logic [15:0] miss;
        run = start;
        for (int k = 0; k < 16; k++) begin
            miss[k] = bits[k] ^ run[6] ^ run[5];
            run = {run[5:0], run[6] ^ run[5]};
        end
        return {run, miss};
    endfunction

    // Count the ones of a word as a tree of adders
    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [1:0] pairs [8];
        logic [2:0] quads [4];
        logic [3:0] halves [2];
        for (int k = 0; k < 8; k++) pairs[k] = {1'b0, bits[2*k]} + {1'b0, bits[2*k+1]};
        for (int k = 0; k < 4; k++) quads[k] = {1'b0, pairs[2*k]} + {1'b0, pairs[2*k+1]};
        for (int k = 0; k < 2; k++) halves[k] = {1'b0, quads[2*k]} + {1'b0, quads[2*k+1]};
        return {1'b0, halves[0]} + {1'b0, halves[1]};
    endfunction

    logic [6:0]  rx_state;
    logic [15:0] rx_miss;
    logic [6:0]  own_state;
    logic [15:0] own_miss;
    assign {rx_state, rx_miss} = follow(state, word);
    assign {own_state, own_miss} = predict(state, word);

    // Count a word's errors the cycle after it, to keep the count off the word's path
    logic [15:0] miss_word;
    logic        miss_valid;
    always_ff @(posedge clk) begin
        if (rst) begin
            miss_word  <= 16'd0;
            miss_valid <= 1'b0;
            err_count  <= 32'd0;
        end else begin
            miss_word  <= own_miss;
            miss_valid <= valid && locked;
            if (miss_valid) err_count <= err_count + {27'd0, ones(miss_word)};
        end
    end

    // Lock after one whole word that the received history predicts exactly.
    // All zeros predicts itself too, so a stuck-low input must never lock.
    always_ff @(posedge clk) begin
        if (rst) begin
            state     <= 7'd0;
            primed    <= 1'b0;
            locked    <= 1'b0;
            bit_count <= 32'd0;
        end else if (valid) begin
            if (locked) begin
                state     <= own_state;
                bit_count <= bit_count + 32'd16;
            end else begin
                state  <= rx_state;
                primed <= 1'b1;
                if (primed && rx_miss == 16'd0 && rx_state != 7'd0) begin
                    locked    <= 1'b1;
                    bit_count <= bit_count + 32'd16;
                end
            end
        end
    end

endmodule
