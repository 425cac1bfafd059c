// Read strobe gate
`timescale 1ns/1ps

module rd_gate #(
    parameter int RD_EN_DELAY    = 6,
    parameter int PREAMBLE_CYCLES = 1,
    parameter int POST_CYCLES    = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       read,
    input  logic [4:0] burst_cycles,
    output logic       rd_en,
    output logic       odt_en,
    output logic       busy
);

    logic [6:0] count;
    logic [6:0] rise;
    logic [6:0] fall;
    logic [4:0] length;

    // rd_en rises inside the static preamble and falls once the postamble has handed over the last nibble
    assign rise = RD_EN_DELAY;
    assign fall = RD_EN_DELAY + PREAMBLE_CYCLES + length + POST_CYCLES;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count  <= 7'd0;
            length <= 5'd0;
            busy   <= 1'b0;
            rd_en  <= 1'b0;
            odt_en <= 1'b0;
        end else begin
            if (!busy) begin
                if (read) begin
                    busy   <= 1'b1;
                    count  <= 7'd1;
                    length <= burst_cycles;
                end
            end else begin
                count <= count + 7'd1;
                if (count == fall + 7'd1) busy <= 1'b0;
            end

            // Termination is on one cycle either side of the gate
            rd_en  <= busy && count >= rise && count < fall;
            odt_en <= busy && count + 7'd1 >= rise && count <= fall;
        end
    end

endmodule
