// Transmit gearbox, 16 to 4
`timescale 1ns/1ps

module tx_gearbox (
    input  logic        wclk,
    input  logic        qclk,
    input  logic        rst,
    input  logic        valid,
    input  logic [15:0] word,
    output logic        nibble_valid,
    output logic [3:0]  nibble
);

    // Mark each word clock edge with a toggle
    logic word_toggle;
    always_ff @(posedge wclk) begin
        if (rst) word_toggle <= 1'b0;
        else     word_toggle <= ~word_toggle;
    end

    // The qclk edge that first sees the toggle move is one qclk period after the word edge.
    // It loads the new word, and the three edges after it shift out the rest.
    logic        seen_toggle;
    logic [11:0] rest;
    logic [2:0]  rest_valid;
    logic        load;
    assign load = word_toggle ^ seen_toggle;

    always_ff @(posedge qclk) begin
        if (rst) begin
            seen_toggle  <= 1'b0;
            rest         <= 12'd0;
            rest_valid   <= 3'd0;
            nibble       <= 4'd0;
            nibble_valid <= 1'b0;
        end else begin
            seen_toggle <= word_toggle;
            if (load) begin
                nibble       <= word[3:0];
                nibble_valid <= valid;
                rest         <= word[15:4];
                rest_valid   <= {3{valid}};
            end else begin
                nibble       <= rest[3:0];
                nibble_valid <= rest_valid[0];
                rest         <= {4'd0, rest[11:4]};
                rest_valid   <= {1'b0, rest_valid[2:1]};
            end
        end
    end

endmodule
