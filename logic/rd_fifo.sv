// Read FIFO, rclk to qclk
`timescale 1ns/1ps

module rd_fifo (
    input  logic       rclk,
    input  logic       qclk,
    input  logic       rd_en,
    input  logic [3:0] wdata,
    output logic       rvalid,
    output logic [3:0] rdata
);

    logic [3:0] memory [8];
    logic [2:0] write_pointer;
    logic [2:0] write_gray;
    logic [2:0] read_pointer;
    logic [2:0] gray_meta;
    logic [2:0] gray_seen;

    // rclk is stopped while rd_en is low, so rd_en can clear the write side directly
    always_ff @(posedge rclk or negedge rd_en) begin
        if (!rd_en) begin
            write_pointer <= 3'd0;
            write_gray    <= 3'd0;
        end else begin
            memory[write_pointer] <= wdata;
            write_pointer <= write_pointer + 3'd1;
            write_gray    <= (write_pointer + 3'd1) ^ ((write_pointer + 3'd1) >> 1);
        end
    end

    // rd_en comes from wclk, which shares its source with qclk, so the read side takes it as is
    logic [2:0] seen_pointer;
    assign seen_pointer = {gray_seen[2], ^gray_seen[2:1], ^gray_seen};

    always_ff @(posedge qclk) begin
        if (!rd_en) begin
            gray_meta    <= 3'd0;
            gray_seen    <= 3'd0;
            read_pointer <= 3'd0;
            rvalid       <= 1'b0;
            rdata        <= 4'd0;
        end else begin
            gray_meta <= write_gray;
            gray_seen <= gray_meta;
            rvalid    <= (read_pointer != seen_pointer);
            if (read_pointer != seen_pointer) begin
                rdata        <= memory[read_pointer];
                read_pointer <= read_pointer + 3'd1;
            end
        end
    end

endmodule
