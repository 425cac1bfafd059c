// Receive gearbox, 4 to 16 with bit slip
`timescale 1ns/1ps

module rx_gearbox (
    input  logic        wclk,
    input  logic        qclk,
    input  logic        rst,
    input  logic [3:0]  slip,
    input  logic        nibble_valid,
    input  logic [3:0]  nibble,
    output logic        valid,
    output logic [15:0] word
);

    // Keep the last eight nibbles and their valid flags, oldest in bit 0
    logic [31:0] window;
    logic [7:0]  window_valid;
    always_ff @(posedge qclk) begin
        if (rst) begin
            window       <= 32'd0;
            window_valid <= 8'd0;
        end else begin
            window       <= {nibble, window[31:4]};
            window_valid <= {nibble_valid, window_valid[7:1]};
        end
    end

    // Find the nibbles that the slipped word spans
    logic [31:0] bit_valid;
    always_comb begin
        for (int k = 0; k < 32; k++) bit_valid[k] = window_valid[k / 4];
    end

    // Take sixteen bits at the slip on each word edge.
    // This path from qclk to wclk is one qclk period because both come from one source.
    always_ff @(posedge wclk) begin
        if (rst) begin
            word  <= 16'd0;
            valid <= 1'b0;
        end else begin
            word  <= window[slip +: 16];
            valid <= &bit_valid[slip +: 16];
        end
    end

endmodule
