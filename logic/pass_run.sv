// Best passing run of a code sweep
`timescale 1ns/1ps

module pass_run #(
    parameter int WIDTH     = 8,
    parameter int TAG_WIDTH = 1
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 clear,
    input  logic                 step,
    input  logic                 regroup,
    input  logic                 pass,
    input  logic                 last,
    input  logic [WIDTH-1:0]     code,
    input  logic [TAG_WIDTH-1:0] tag,
    output logic [WIDTH-1:0]     best_start,
    output logic [WIDTH:0]       best_length,
    output logic                 best_cut,
    output logic [TAG_WIDTH-1:0] best_tag
);

    logic                 first;
    logic                 in_run;
    logic                 run_cut;
    logic [WIDTH-1:0]     run_start;
    logic [WIDTH:0]       run_length;
    logic [TAG_WIDTH-1:0] run_tag;

    // Extend or open the run at this code
    logic [WIDTH-1:0]     next_start;
    logic [WIDTH:0]       next_length;
    logic [TAG_WIDTH-1:0] next_tag;
    assign next_start  = in_run ? run_start : code;
    assign next_length = in_run ? run_length + 1'b1 : {{WIDTH{1'b0}}, 1'b1};
    assign next_tag    = in_run ? run_tag : tag;

    // A run is judged when a failing code closes it, or at the last code if it is still open
    logic                 closing;
    logic                 candidate_cut;
    logic [WIDTH-1:0]     candidate_start;
    logic [WIDTH:0]       candidate_length;
    logic [TAG_WIDTH-1:0] candidate_tag;
    assign closing          = !pass && in_run;
    assign candidate_cut    = closing ? run_cut : 1'b1;
    assign candidate_start  = closing ? run_start : next_start;
    assign candidate_length = closing ? run_length : next_length;
    assign candidate_tag    = closing ? run_tag : next_tag;

    // A run cut by either end of the sweep counts half its length against a run with both
    // edges seen, so a bounded run wins unless it is shorter than half the cut one. Noise at
    // the far edge of a cut run often passes one code alone, and that must not win.
    logic [WIDTH+1:0] candidate_score;
    logic [WIDTH+1:0] best_score;
    logic             better;
    assign candidate_score = candidate_cut ? {1'b0, candidate_length} : {candidate_length, 1'b0};
    assign best_score      = best_cut ? {1'b0, best_length} : {best_length, 1'b0};
    assign better          = (candidate_score > best_score)
                          || (candidate_score == best_score && best_cut && !candidate_cut)
                          || regroup;

    // The first of two equal runs is kept
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first       <= 1'b1;
            in_run      <= 1'b0;
            run_cut     <= 1'b0;
            run_start   <= '0;
            run_length  <= '0;
            run_tag     <= '0;
            best_start  <= '0;
            best_length <= '0;
            best_cut    <= 1'b0;
            best_tag    <= '0;
        end else if (clear) begin
            first       <= 1'b1;
            in_run      <= 1'b0;
            run_length  <= '0;
            best_start  <= '0;
            best_length <= '0;
            best_cut    <= 1'b0;
        end else if (step) begin
            first <= 1'b0;
            if (pass) begin
                in_run     <= 1'b1;
                run_cut    <= in_run ? run_cut : first;
                run_start  <= next_start;
                run_length <= next_length;
                run_tag    <= next_tag;
            end else begin
                in_run <= 1'b0;
            end
            // A regroup step drops the best run, so that the runs from this code on are
            // judged apart from those before it
            if (regroup) begin
                best_length <= '0;
                best_cut    <= 1'b0;
            end
            if ((closing || (pass && last)) && better) begin
                best_start  <= candidate_start;
                best_length <= candidate_length;
                best_cut    <= candidate_cut;
                best_tag    <= candidate_tag;
            end
        end
    end

endmodule
