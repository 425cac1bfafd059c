// Read training of the byte
`timescale 1ns/1ps

module rd_train #(
    parameter int VREF_START   = 64,
    parameter int VREF_STEP    = 16,
    parameter int SETTLE_DELAY = 4,
    parameter int SETTLE_VREF  = 16
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,
    input  logic         abort,
    output logic         trn_req,
    input  logic         trn_valid,
    input  logic [127:0] trn_data,
    output logic [55:0]  vref_codes,
    output logic [7:0]   delay_code,
    output logic [3:0]   slip,
    output logic         slip_found,
    output logic         busy,
    output logic         done,
    output logic         fail,
    output logic         no_eye
);

    typedef enum logic [2:0] {IDLE, SETTLE, REQUEST, PRIME, COLLECT, EVALUATE, FINISH} state_t;
    typedef enum logic [1:0] {DELAY_FIRST, VREF_SWEEP, DELAY_SECOND} sweep_t;
    state_t state;
    sweep_t sweep;

    // Training bursts of even and odd DQ bits, bit 0 first in time
    localparam logic [31:0] EVEN_BURST = 32'hBFFF_FFFD;
    localparam logic [31:0] ODD_BURST  = 32'hDFFF_FFFD;

    logic [7:0] sweep_code;
    logic [4:0] count;
    logic       settle_long;
    logic [6:0] vref_try;
    logic [7:0] vref_up;
    logic [7:0] vref_down;
    logic       up_end;
    logic       down_end;
    logic       go_up;
    logic [6:0] trained_vref [8];
    logic [7:0] trained_delay;
    logic [7:0] mismatch;
    logic [1:0] word_count;
    logic [3:0] slip_try;
    logic       try_valid;

    logic [15:0] last_word [8];

    // Guess the slip from the first one in bit 0's first word, because every burst opens with a one
    logic [15:0] lead_word;
    logic [3:0]  slip_guess;
    logic        guess_valid;
    assign lead_word = last_word[0];
    always_comb begin
        slip_guess  = 4'd0;
        guess_valid = 1'b0;
        for (int k = 15; k >= 0; k--) begin
            if (lead_word[k]) begin
                slip_guess  = 4'(k);
                guess_valid = 1'b1;
            end
        end
    end

    // Compare the burst word that ends in this word at the slip in use
    logic [3:0] slip_use;
    logic       slip_usable;
    assign slip_use    = slip_found ? slip : (word_count == 2'd1 ? slip_guess : slip_try);
    assign slip_usable = slip_found || (word_count == 2'd1 ? guess_valid : try_valid);
    logic [7:0] word_differs;
    for (genvar b = 0; b < 8; b++) begin : compare
        logic [31:0] window;
        logic [31:0] burst;
        logic [15:0] expected;
        assign window   = {trn_data[16*b +: 16], last_word[b]};
        assign burst    = (b % 2 == 0) ? EVEN_BURST : ODD_BURST;
        assign expected = (word_count == 2'd1) ? burst[15:0] : burst[31:16];
        assign word_differs[b] = (window[slip_use +: 16] != expected) || !slip_usable;
    end

    // Longest passing run of the byte over delay, and of each bit over VREF
    logic       run_clear;
    logic       run_step;
    assign run_step = (state == EVALUATE);
    logic [8:0] delay_best_length;
    logic [7:0] delay_centre;
    logic [7:0] vref_best_length [8];
    logic [6:0] vref_centre [8];
    pass_run #(.WIDTH(8)) delay_run (.clk(clk), .rst_n(rst_n), .clear(run_clear),
                                     .step(run_step && sweep != VREF_SWEEP), .pass(mismatch == 8'd0),
                                     .code(sweep_code), .best_length(delay_best_length),
                                     .centre(delay_centre));
    for (genvar b = 0; b < 8; b++) begin : bit_run
        pass_run #(.WIDTH(7)) vref_run (.clk(clk), .rst_n(rst_n), .clear(run_clear),
                                        .step(run_step && sweep == VREF_SWEEP), .pass(!mismatch[b]),
                                        .code(sweep_code[6:0]), .best_length(vref_best_length[b]),
                                        .centre(vref_centre[b]));
    end

    logic any_bit_blind;
    always_comb begin
        any_bit_blind = 1'b0;
        for (int b = 0; b < 8; b++) any_bit_blind |= (vref_best_length[b] == 8'd0);
    end

    // Codes to the analog side
    assign busy       = (state != IDLE);
    assign delay_code = (busy && sweep != VREF_SWEEP) ? sweep_code : trained_delay;
    for (genvar b = 0; b < 8; b++) begin : vref_out
        assign vref_codes[7*b +: 7] = !busy                  ? trained_vref[b] :
                                      sweep == DELAY_FIRST   ? vref_try :
                                      sweep == VREF_SWEEP    ? sweep_code[6:0] : trained_vref[b];
    end

    // Next VREF code outward from the start, alternating up and down until both ends are tried
    logic [7:0] next_up;
    logic [7:0] next_down;
    logic       try_up;
    assign next_up   = (vref_up + VREF_STEP > 127) ? 8'd127 : vref_up + VREF_STEP;
    assign next_down = (vref_down < VREF_STEP) ? 8'd0 : vref_down - VREF_STEP;
    assign try_up    = !up_end && (go_up || down_end);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            sweep           <= DELAY_FIRST;
            sweep_code      <= 8'd0;
            count           <= 5'd0;
            settle_long     <= 1'b1;
            vref_try        <= VREF_START;
            vref_up         <= VREF_START;
            vref_down       <= VREF_START;
            up_end          <= 1'b0;
            down_end        <= 1'b0;
            go_up           <= 1'b1;
            trained_delay   <= 8'd0;
            for (int b = 0; b < 8; b++) trained_vref[b] <= VREF_START;
            for (int b = 0; b < 8; b++) last_word[b] <= 16'd0;
            mismatch        <= 8'd0;
            word_count      <= 2'd0;
            slip_try        <= 4'd0;
            try_valid       <= 1'b0;
            slip            <= 4'd0;
            slip_found      <= 1'b0;
            trn_req         <= 1'b0;
            run_clear       <= 1'b0;
            done            <= 1'b0;
            fail            <= 1'b0;
            no_eye          <= 1'b0;
        end else begin
            done            <= 1'b0;
            fail            <= 1'b0;
            trn_req         <= 1'b0;
            run_clear       <= 1'b0;

            if (abort) begin
                state <= IDLE;
            end else begin
                case (state)
                    IDLE: begin
                        if (start) begin
                            sweep       <= DELAY_FIRST;
                            sweep_code  <= 8'd0;
                            vref_try    <= VREF_START;
                            vref_up     <= VREF_START;
                            vref_down   <= VREF_START;
                            up_end      <= 1'b0;
                            down_end    <= 1'b0;
                            go_up       <= 1'b1;
                            slip_found  <= 1'b0;
                            run_clear   <= 1'b1;
                            settle_long <= 1'b1;
                            count       <= 5'd0;
                            state       <= SETTLE;
                        end
                    end

                    SETTLE: begin
                        count <= count + 5'd1;
                        if (count >= (settle_long ? SETTLE_VREF : SETTLE_DELAY) - 1) state <= REQUEST;
                    end

                    REQUEST: begin
                        trn_req    <= 1'b1;
                        mismatch   <= 8'd0;
                        word_count <= 2'd0;
                        state      <= PRIME;
                    end

                    PRIME: state <= COLLECT;

                    // Three read words hold the 32-bit burst at any slip
                    COLLECT: begin
                        if (trn_valid) begin
                            for (int b = 0; b < 8; b++) last_word[b] <= trn_data[16*b +: 16];
                            word_count <= word_count + 2'd1;
                            if (word_count == 2'd1) begin
                                slip_try  <= slip_use;
                                try_valid <= slip_usable;
                            end
                            if (word_count != 2'd0) mismatch <= mismatch | word_differs;
                            if (word_count == 2'd2) state <= EVALUATE;
                        end
                    end

                    // Trackers take this code's result on the way out, and the first pass
                    // fixes the slip
                    EVALUATE: begin
                        if (!slip_found && mismatch == 8'd0) begin
                            slip       <= slip_try;
                            slip_found <= 1'b1;
                        end
                        state <= FINISH;
                    end

                    FINISH: begin
                        count <= 5'd0;
                        state <= SETTLE;
                        if (sweep_code != (sweep == VREF_SWEEP ? 8'd127 : 8'd255)) begin
                            sweep_code  <= sweep_code + 8'd1;
                            settle_long <= (sweep == VREF_SWEEP);
                        end else begin
                            sweep_code  <= 8'd0;
                            run_clear   <= 1'b1;
                            settle_long <= 1'b1;
                            case (sweep)
                                DELAY_FIRST: begin
                                    if (delay_best_length != 9'd0) begin
                                        trained_delay <= delay_centre;
                                        sweep         <= VREF_SWEEP;
                                    end else if (try_up) begin
                                        vref_try <= next_up[6:0];
                                        vref_up  <= next_up;
                                        up_end   <= (next_up == 8'd127);
                                        go_up    <= 1'b0;
                                    end else if (!down_end) begin
                                        vref_try  <= next_down[6:0];
                                        vref_down <= next_down;
                                        down_end  <= (next_down == 8'd0);
                                        go_up     <= 1'b1;
                                    end else begin
                                        no_eye <= 1'b1;
                                        fail   <= 1'b1;
                                        state  <= IDLE;
                                    end
                                end
                                VREF_SWEEP: begin
                                    if (any_bit_blind) begin
                                        no_eye <= 1'b1;
                                        fail   <= 1'b1;
                                        state  <= IDLE;
                                    end else begin
                                        for (int b = 0; b < 8; b++) trained_vref[b] <= vref_centre[b];
                                        sweep <= DELAY_SECOND;
                                    end
                                end
                                default: begin
                                    if (delay_best_length != 9'd0) begin
                                        trained_delay <= delay_centre;
                                        done          <= 1'b1;
                                    end else begin
                                        no_eye <= 1'b1;
                                        fail   <= 1'b1;
                                    end
                                    state <= IDLE;
                                end
                            endcase
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
