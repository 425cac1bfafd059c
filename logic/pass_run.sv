// Longest passing run of a code sweep
`timescale 1ns/1ps

module pass_run #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             clear,
    input  logic             step,
    input  logic             pass,
    input  logic [WIDTH-1:0] code,
    output logic [WIDTH:0]   best_length,
    output logic [WIDTH-1:0] centre
);

    logic             in_run;
    logic [WIDTH-1:0] run_start;
    logic [WIDTH:0]   run_length;
    logic [WIDTH-1:0] best_start;

    // Extend or open the run at this code
    logic [WIDTH-1:0] next_start;
    logic [WIDTH:0]   next_length;
    assign next_start  = in_run ? run_start : code;
    assign next_length = in_run ? run_length + 1'b1 : {{WIDTH{1'b0}}, 1'b1};

    // A run cut by either end of the range counts at the length seen, and the first
    // of two equal runs is kept
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_run      <= 1'b0;
            run_start   <= '0;
            run_length  <= '0;
            best_start  <= '0;
            best_length <= '0;
        end else if (clear) begin
            in_run      <= 1'b0;
            run_length  <= '0;
            best_length <= '0;
            best_start  <= '0;
        end else if (step) begin
            if (pass) begin
                in_run     <= 1'b1;
                run_start  <= next_start;
                run_length <= next_length;
                if (next_length > best_length) begin
                    best_start  <= next_start;
                    best_length <= next_length;
                end
            end else begin
                in_run <= 1'b0;
            end
        end
    end

    // Middle code of the best run, the lower one of two middles
    logic [WIDTH:0] half;
    assign half   = (best_length - 1'b1) >> 1;
    assign centre = best_start + half[WIDTH-1:0];

endmodule
