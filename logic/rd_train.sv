// Read training of the byte
`timescale 1ns/1ps

module rd_train #(
    parameter int VREF_START   = 64,
    parameter int VREF_STEP    = 16,
    parameter int SETTLE_DELAY = 4,
    parameter int SETTLE_VREF  = 16,
    parameter int TRIM_WINDOW  = 88
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,
    input  logic         abort,
    output logic         trn_req,
    output logic         trn_burst,
    input  logic         trn_valid,
    input  logic [127:0] trn_data,
    output logic [55:0]  vref_codes,
    output logic [7:0]   delay_code,
    input  logic         trim_load,
    input  logic [5:0]   trim_value,
    input  logic [7:0]   trim_ratio,
    output logic [5:0]   trim_code,
    output logic         trim_limit,
    output logic [3:0]   slip,
    output logic         slip_found,
    output logic         busy,
    output logic         done,
    output logic         fail,
    output logic         no_eye,
    input  logic         update,
    input  logic         restart,
    input  logic [7:0]   edge_window,
    input  logic [7:0]   band_room,
    output logic         trained,
    output logic         tracking,
    output logic         update_done,
    output logic         track_lost,
    output logic         band_step
);

    typedef enum logic [3:0] {IDLE, SETTLE, REQUEST, PRIME, COLLECT, EVALUATE, GATHER,
                              WINDOW, TRIM_SCALE, TRIM_MOVE, TRACK_START, TRACK_END} state_t;
    typedef enum logic [2:0] {DELAY_FIRST, VREF_SWEEP, DELAY_SECOND, DELAY_TRIM, DELAY_WIDE,
                              TRACK} sweep_t;
    state_t state;
    sweep_t sweep;

    // Training bursts of even and odd DQ bits, bit 0 first in time
    localparam logic [31:0] EVEN_BURST = 32'hBFFF_FFFD;
    localparam logic [31:0] ODD_BURST  = 32'hDFFF_FFFD;

    // Trim bursts, the training bursts one bit earlier with a one after them, so that each
    // lone zero lands on the bit's other sampler with the same bits around it
    localparam logic [31:0] EVEN_TRIM_BURST = {1'b1, EVEN_BURST[31:1]};
    localparam logic [31:0] ODD_TRIM_BURST  = {1'b1, ODD_BURST[31:1]};

    // Lone zero of even and odd DQ bits, as a bit of the burst's second word
    localparam int EVEN_ZERO = 30 - 16;
    localparam int ODD_ZERO  = 29 - 16;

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
    logic [7:0] zero_miss;
    logic [1:0] trim_moves;
    logic       wide_done;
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
    logic [7:0] zero_differs;
    for (genvar b = 0; b < 8; b++) begin : compare
        logic [31:0] window;
        logic [31:0] burst;
        logic [15:0] expected;
        logic [15:0] errors;
        assign window   = {trn_data[16*b +: 16], last_word[b]};
        int          zero;
        assign burst    = (b % 2 == 0) ? (trn_burst ? EVEN_TRIM_BURST : EVEN_BURST)
                                       : (trn_burst ? ODD_TRIM_BURST : ODD_BURST);
        assign zero     = ((b % 2 == 0) ? EVEN_ZERO : ODD_ZERO) - (trn_burst ? 1 : 0);
        assign expected = (word_count == 2'd1) ? burst[15:0] : burst[31:16];
        assign errors   = window[slip_use +: 16] ^ expected;
        assign word_differs[b] = (errors != 16'd0) || !slip_usable;
        assign zero_differs[b] = (word_count == 2'd2 && errors[zero]) || !slip_usable;
    end

    // Best passing run of the byte over delay, with the slip of its reads. In the first sweep
    // each band of delay codes is read at a slip of its own, and a passing read at another
    // slip than the best run's starts a new band.
    logic       run_clear;
    logic       pass_clear;
    logic       run_step;
    logic       sweep_end;
    logic       band_change;
    logic [7:0] delay_best_start;
    logic [8:0] delay_best_length;
    logic       delay_best_cut;
    logic [3:0] delay_best_slip;
    assign run_step    = (state == EVALUATE);
    assign band_change = run_step && sweep == DELAY_FIRST && mismatch == 8'd0
                      && delay_best_length != 9'd0 && slip_try != delay_best_slip;
    pass_run #(.WIDTH(8), .TAG_WIDTH(4)) delay_run (
        .clk(clk), .rst_n(rst_n), .clear(run_clear),
        .step(run_step && sweep != VREF_SWEEP && sweep != TRACK && !trn_burst), .regroup(band_change),
        .pass(mismatch == 8'd0), .last(sweep_end), .code(sweep_code), .tag(slip_try),
        .best_start(delay_best_start), .best_length(delay_best_length), .best_cut(delay_best_cut),
        .best_tag(delay_best_slip));

    // Band of the first sweep. Of the bands whose run keeps band_room codes of room to either
    // end of the range the lowest is taken, else the one with the most room. Bands are
    // weighed by their best run's score as pass_run weighs runs, so that a band of noise
    // fragments neither wins on its room nor keeps a band twice its score out. The run of
    // the band next to the one taken gives the band spacing in codes and the way the slip
    // goes with it.
    logic [7:0] chosen_start;
    logic [8:0] chosen_length;
    logic       chosen_cut;
    logic [3:0] chosen_slip;
    logic       chosen_valid;
    logic [7:0] prev_end;
    logic [3:0] prev_slip;
    logic       prev_valid;
    logic       next_pending;
    logic [7:0] band_spacing;
    logic       spacing_known;
    logic       slip_rises;

    logic [7:0] band_end;
    logic [7:0] band_room_left;
    logic [7:0] chosen_end;
    logic [7:0] chosen_room;
    logic [9:0] band_score;
    logic [9:0] chosen_score;
    logic       take_band;
    logic       prev_adjacent;
    logic       chosen_adjacent;
    assign band_end        = 8'({1'b0, delay_best_start} + delay_best_length - 9'd1);
    assign band_room_left  = (delay_best_start < ~band_end) ? delay_best_start : ~band_end;
    assign chosen_end      = 8'({1'b0, chosen_start} + chosen_length - 9'd1);
    assign chosen_room     = (chosen_start < ~chosen_end) ? chosen_start : ~chosen_end;
    assign band_score      = delay_best_cut ? {1'b0, delay_best_length} : {delay_best_length, 1'b0};
    assign chosen_score    = chosen_cut ? {1'b0, chosen_length} : {chosen_length, 1'b0};
    assign take_band       = !chosen_valid || {1'b0, band_score} > {chosen_score, 1'b0}
                           || ({band_score, 1'b0} >= {1'b0, chosen_score}
                               && chosen_room < band_room && band_room_left > chosen_room);
    assign prev_adjacent   = (prev_slip != 4'd15 && delay_best_slip == prev_slip + 4'd1)
                           || (prev_slip != 4'd0 && delay_best_slip == prev_slip - 4'd1);
    assign chosen_adjacent = (chosen_slip != 4'd15 && delay_best_slip == chosen_slip + 4'd1)
                           || (chosen_slip != 4'd0 && delay_best_slip == chosen_slip - 4'd1);

    // Training's split of the lone zeros, the even DQ bits' doubled centres less the odd DQ
    // bits', from the training burst's pass of each trim sweep, and how far the lone zeros'
    // runs reach past the byte's run at either end
    logic signed [12:0] split_train;
    logic [7:0]         reach_low;
    logic [7:0]         reach_high;

    // Best passing run of each bit, over VREF in the VREF sweep and of its lone zero over
    // delay in the trim sweeps. A trim sweep reads the window twice, first with the training
    // burst and then with the trim burst, and the runs start again for the second pass.
    logic [7:0] bit_best_start [8];
    logic [8:0] bit_best_length [8];
    for (genvar b = 0; b < 8; b++) begin : bit_run
        pass_run #(.WIDTH(8), .TAG_WIDTH(1)) tracker (
            .clk(clk), .rst_n(rst_n), .clear(run_clear || pass_clear),
            .step(run_step && sweep != DELAY_FIRST && sweep != DELAY_WIDE && sweep != TRACK), .regroup(1'b0),
            .pass(sweep == VREF_SWEEP ? !mismatch[b] : !zero_miss[b]), .last(sweep_end),
            .code(sweep_code), .tag(1'b0), .best_start(bit_best_start[b]),
            .best_length(bit_best_length[b]), .best_cut(), .best_tag());
    end

    logic any_bit_blind;
    always_comb begin
        any_bit_blind = 1'b0;
        for (int b = 0; b < 8; b++) any_bit_blind |= (bit_best_length[b] == 9'd0);
    end

    // Window of the trim sweeps around the delay trained so far. It keeps out the lone
    // zero's next passing run, which lies two UI away on the same sampler.
    logic       trim_sweep;
    logic       two_pass;
    logic [7:0] window_first;
    logic [7:0] window_last;
    assign trim_sweep   = (sweep == DELAY_SECOND || sweep == DELAY_TRIM);
    assign two_pass     = trim_sweep && trim_moves != 2'd2;
    assign window_first = (trained_delay > TRIM_WINDOW) ? trained_delay - 8'(TRIM_WINDOW) : 8'd0;
    assign window_last  = ({1'b0, trained_delay} + TRIM_WINDOW > 255) ? 8'd255 : trained_delay + 8'(TRIM_WINDOW);

    // A window that reaches an end of the delay range can hold a band cut there while a
    // longer one, cut by the other end, lies outside it. Once the trim is set, such a byte is
    // swept once more over every code, and a run centred outside the window moves the delay
    // and the trim is measured again around it.
    logic window_at_end;
    assign window_at_end = (window_first == 8'd0) || (window_last == 8'd255);

    // Tracking update: a window around each stored failing edge of the byte's run, widened
    // by the lone zeros' reach, read with the training burst at the trained codes
    logic [7:0]         edge_low;
    logic [7:0]         edge_high;
    logic               edges_valid;
    logic               track_upper;
    logic               track_first;
    logic               track_bad;
    logic               low_seen;
    logic               high_seen;
    logic               restart_pending;
    logic [7:0]         found_low;
    logic [7:0]         found_high;
    logic               zero_low_seen;
    logic               track_retried;
    logic               inner_miss;
    assign inner_miss = (track_upper ? track_first : sweep_end) && (mismatch != 8'd0 || zero_miss != 8'd0);
    logic [7:0]         zero_low;
    logic [7:0]         zero_high;
    logic signed [12:0] track_sum;
    logic [8:0]         low_margin;
    logic [8:0]         high_margin;
    logic [9:0]         low_from;
    logic [8:0]         low_to;
    logic [8:0]         high_from;
    logic [9:0]         high_to;
    logic [7:0]         low_first;
    logic [7:0]         low_last;
    logic [7:0]         high_first;
    logic [7:0]         high_last;
    assign low_margin  = {1'b0, edge_window} + {1'b0, reach_low};
    assign high_margin = {1'b0, edge_window} + {1'b0, reach_high};
    assign low_from    = {2'd0, edge_low} - {1'b0, low_margin};
    assign low_to      = {1'b0, edge_low} + {1'b0, edge_window};
    assign high_from   = {1'b0, edge_high} - {1'b0, edge_window};
    assign high_to     = {2'd0, edge_high} + {1'b0, high_margin};
    assign low_first   = low_from[9] ? 8'd0 : low_from[7:0];
    assign low_last    = low_to[8] ? 8'd255 : low_to[7:0];
    assign high_first  = high_from[8] ? 8'd0 : high_from[7:0];
    assign high_last   = |high_to[9:8] ? 8'd255 : high_to[7:0];

    // A window that the lone zeros' reach takes past an end of the range still finds the
    // byte's edge, but not the lone zeros' own edges there, so the update then keeps the trim
    // and the stored reach on that side. This is the case at ff, where the run is wide and a
    // band one UI away does not fit the range.
    logic low_clipped;
    logic high_clipped;
    assign low_clipped  = low_from[9];
    assign high_clipped = |high_to[9:8];

    // Lone zeros that pass at this code, the even DQ bits' count less the odd DQ bits'. Summed
    // over a window, with the lower window's sign turned, it is the same split as
    // split_train once every lone zero has both edges inside its windows.
    logic [2:0]        even_zeros;
    logic [2:0]        odd_zeros;
    logic signed [3:0] zero_term;
    always_comb begin
        even_zeros = 3'd0;
        odd_zeros  = 3'd0;
        for (int b = 0; b < 8; b += 2) begin
            even_zeros += 3'(!zero_miss[b]);
            odd_zeros  += 3'(!zero_miss[b + 1]);
        end
    end
    assign zero_term = $signed({1'b0, even_zeros}) - $signed({1'b0, odd_zeros});

    // New edges, the odd timing's change read as the sampler split, and the band step. A
    // step is needed when the next update's window would pass an end of the range, and made
    // when the stepped windows fit it.
    logic               track_found;
    logic signed [13:0] split_change;
    logic [8:0]         low_reached;
    logic [8:0]         high_limit;
    logic [9:0]         up_need;
    logic [9:0]         down_need;
    logic               near_low;
    logic               near_high;
    logic               up_slip_ok;
    logic               down_slip_ok;
    logic               step_up;
    logic               step_down;
    logic [7:0]         step_move;
    logic [3:0]         up_slip;
    logic [3:0]         down_slip;
    assign low_reached  = {1'b0, found_low} + {1'b0, edge_window};
    assign high_limit   = {1'b0, edge_high} + {1'b0, edge_window};
    assign track_found  = !track_bad && low_seen && high_seen
                       && low_reached >= {1'b0, edge_low} && {1'b0, found_high} <= high_limit;
    assign split_change = slip[0] ? 14'(split_train) - 14'(track_sum) : 14'(track_sum) - 14'(split_train);
    assign up_need      = {2'd0, band_spacing} + {1'b0, high_margin};
    assign down_need    = {2'd0, band_spacing} + {1'b0, low_margin};
    assign near_low     = {1'b0, found_low} < low_margin;
    assign near_high    = {1'b0, ~found_high} < high_margin;
    assign up_slip      = slip_rises ? slip + 4'd1 : slip - 4'd1;
    assign down_slip    = slip_rises ? slip - 4'd1 : slip + 4'd1;
    assign up_slip_ok   = slip_rises ? slip != 4'd15 : slip != 4'd0;
    assign down_slip_ok = slip_rises ? slip != 4'd0 : slip != 4'd15;
    assign step_up      = near_low && spacing_known && up_slip_ok && up_need <= {2'd0, ~found_high};
    assign step_down    = !near_low && near_high && spacing_known && down_slip_ok
                       && down_need <= {2'd0, found_low};
    assign step_move    = step_up ? band_spacing : step_down ? -band_spacing : 8'd0;

    // One read a code decides each edge, so noise at a slow corner moves a found edge by a few
    // codes from one update to the next. The stored edges go halfway to the found ones,
    // rounded towards them, which halves that scatter at a lag of under a code at the
    // datasheet's slew, and the delay is set to the middle of the stored edges.
    logic [8:0] low_pair;
    logic [8:0] high_pair;
    logic [7:0] kept_low;
    logic [7:0] kept_high;
    logic [8:0] kept_sum;
    assign low_pair  = {1'b0, edge_low} + {1'b0, found_low} + {8'd0, found_low > edge_low};
    assign high_pair = {1'b0, edge_high} + {1'b0, found_high} + {8'd0, found_high > edge_high};
    assign kept_low  = low_pair[8:1];
    assign kept_high = high_pair[8:1];
    assign kept_sum  = {1'b0, kept_low} + {1'b0, kept_high};

    // The lone zeros' reach past the byte's run, measured again by each update at its own
    // temperature, because a delay code spans fewer ps when the die is cold
    logic [8:0] reach_low_diff;
    logic [8:0] reach_high_diff;
    assign reach_low_diff  = {1'b0, kept_low} + 9'd1 - {1'b0, zero_low};
    assign reach_high_diff = {1'b0, zero_high} + 9'd1 - {1'b0, kept_high};

    // Last code of the sweep, registered because the code is held for a whole read before
    // the trackers take it
    logic [7:0] last_code;
    assign last_code = (sweep == VREF_SWEEP) ? 8'd127 : trim_sweep ? window_last :
                       (sweep == TRACK) ? (track_upper ? high_last : low_last) : 8'd255;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sweep_end <= 1'b0;
        else        sweep_end <= (sweep_code == last_code);
    end

    // Read the runs one a cycle through one adder: index 0 to 7 are the bits' runs and 8 the
    // byte's. A bit's lone-zero centre is taken doubled, start plus end, to keep its half code,
    // and any other centre is the lower middle code.
    logic [3:0] gather_index;
    logic [3:0] gather_first;
    logic [3:0] gather_last;
    logic [7:0] gather_start;
    logic [8:0] gather_length;
    logic [8:0] gather_span;
    logic [7:0] gather_end;
    logic       gather_double;
    logic [8:0] centre_value;
    assign gather_index  = count[3:0];
    assign gather_first  = (sweep == DELAY_FIRST) ? 4'd7 : (sweep == DELAY_WIDE) ? 4'd8 : 4'd0;
    assign gather_last   = (sweep == VREF_SWEEP || (two_pass && !trn_burst)) ? 4'd7 : 4'd8;
    assign gather_start  = !gather_index[3]      ? bit_best_start[gather_index[2:0]] :
                           sweep == DELAY_FIRST  ? chosen_start : delay_best_start;
    assign gather_length = !gather_index[3]      ? bit_best_length[gather_index[2:0]] :
                           sweep == DELAY_FIRST  ? chosen_length : delay_best_length;
    assign gather_span   = gather_length - 9'd1;
    assign gather_end    = gather_start + gather_span[7:0];
    assign gather_double = trim_sweep && !gather_index[3];
    assign centre_value  = gather_double ? {gather_start, 1'b0} + gather_span
                                         : {1'b0, gather_start} + {1'b0, gather_span[8:1]};

    // Byte's run of the wide sweep against the window
    logic wide_outside;
    assign wide_outside  = (centre_value[7:0] < window_first) || (centre_value[7:0] > window_last);

    // Each lone zero of the trim burst is decided by the bit's other sampler. At an even slip
    // the training burst's lone zero of an even DQ bit lands on clk_e, because the read words
    // run even, odd, even, odd, and that of an odd DQ bit on clk_o. clk_o late against clk_e
    // moves the clk_o centres down, so the sum of clk_e less clk_o centres is positive.
    logic               zero_blind;
    logic               slip_odd;
    logic               add_centre;
    logic signed [14:0] centre_sum;
    assign slip_odd   = slip[0];
    assign add_centre = (gather_index[0] == slip_odd) ^ trn_burst;

    // How far a lone zero's run reaches past the byte's run at either end
    logic [7:0]         below_byte;
    logic [7:0]         above_byte;
    logic [8:0]         below_diff;
    logic [8:0]         above_diff;
    assign below_diff = {1'b0, delay_best_start} - {1'b0, gather_start};
    assign above_diff = {1'b0, gather_end} - {1'b0, band_end};
    assign below_byte = below_diff[8] ? 8'd0 : below_diff[7:0];
    assign above_byte = above_diff[8] ? 8'd0 : above_diff[7:0];

    // Move the trim by the mean of the eight doubled differences times the ratio in 1/32,
    // rounded half away from zero and against the sign of the difference. The product is
    // taken by shift and add, a ratio bit a cycle from the top, in TRIM_SCALE, and the move
    // is taken from it in TRIM_MOVE.
    logic signed [22:0] trim_product;
    logic signed [22:0] product_term;
    logic [22:0]        product_size;
    logic [13:0]        move_size;
    logic signed [15:0] trim_target;
    logic signed [5:0]  trim_next;
    logic               move_any;
    logic               move_large;
    assign product_term = trim_ratio[~count[2:0]] ? 23'(centre_sum) : 23'sd0;
    assign product_size = trim_product[22] ? -trim_product : trim_product;
    assign move_size    = 14'((product_size + 23'd256) >> 9);
    assign trim_target  = trim_product[22] ? $signed({{10{trim_code[5]}}, trim_code}) + $signed({2'b00, move_size})
                                           : $signed({{10{trim_code[5]}}, trim_code}) - $signed({2'b00, move_size});
    assign trim_next    = (trim_target > 16'sd31)  ? 6'sd31  :
                          (trim_target < -16'sd31) ? -6'sd31 : trim_target[5:0];
    assign move_any     = (move_size != 14'd0);
    assign move_large   = (product_size > 23'd512);

    // Codes to the analog side
    assign busy       = (state != IDLE);
    assign tracking   = busy && sweep == TRACK;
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
            trim_code       <= 6'd0;
            trim_limit      <= 1'b0;
            trim_moves      <= 2'd0;
            wide_done       <= 1'b0;
            centre_sum      <= 15'sd0;
            trim_product    <= 23'sd0;
            zero_blind      <= 1'b0;
            zero_miss       <= 8'd0;
            for (int b = 0; b < 8; b++) trained_vref[b] <= VREF_START;
            for (int b = 0; b < 8; b++) last_word[b] <= 16'd0;
            mismatch        <= 8'd0;
            word_count      <= 2'd0;
            slip_try        <= 4'd0;
            try_valid       <= 1'b0;
            slip            <= 4'd0;
            slip_found      <= 1'b0;
            trn_req         <= 1'b0;
            trn_burst       <= 1'b0;
            run_clear       <= 1'b0;
            pass_clear      <= 1'b0;
            done            <= 1'b0;
            fail            <= 1'b0;
            no_eye          <= 1'b0;
            chosen_start    <= 8'd0;
            chosen_length   <= 9'd0;
            chosen_cut      <= 1'b0;
            chosen_slip     <= 4'd0;
            chosen_valid    <= 1'b0;
            prev_end        <= 8'd0;
            prev_slip       <= 4'd0;
            prev_valid      <= 1'b0;
            next_pending    <= 1'b0;
            band_spacing    <= 8'd0;
            spacing_known   <= 1'b0;
            slip_rises      <= 1'b0;
            split_train     <= 13'sd0;
            reach_low       <= 8'd0;
            reach_high      <= 8'd0;
            edge_low        <= 8'd0;
            edge_high       <= 8'd0;
            edges_valid     <= 1'b0;
            trained         <= 1'b0;
            track_upper     <= 1'b0;
            track_first     <= 1'b0;
            track_bad       <= 1'b0;
            low_seen        <= 1'b0;
            high_seen       <= 1'b0;
            restart_pending <= 1'b0;
            found_low       <= 8'd0;
            found_high      <= 8'd0;
            zero_low_seen   <= 1'b0;
            track_retried   <= 1'b0;
            zero_low        <= 8'd0;
            zero_high       <= 8'd0;
            track_sum       <= 13'sd0;
            update_done     <= 1'b0;
            track_lost      <= 1'b0;
            band_step       <= 1'b0;
        end else begin
            done            <= 1'b0;
            fail            <= 1'b0;
            trn_req         <= 1'b0;
            run_clear       <= 1'b0;
            pass_clear      <= 1'b0;
            update_done     <= 1'b0;
            track_lost      <= 1'b0;
            band_step       <= 1'b0;

            // Fold the band held by the byte's tracker into the choice, when the next band
            // begins and at the end of the first sweep
            if (band_change || (state == GATHER && sweep == DELAY_FIRST && gather_index == 4'd7
                                && delay_best_length != 9'd0)) begin
                prev_end   <= band_end;
                prev_slip  <= delay_best_slip;
                prev_valid <= 1'b1;
                if (take_band) begin
                    chosen_start  <= delay_best_start;
                    chosen_length <= delay_best_length;
                    chosen_cut    <= delay_best_cut;
                    chosen_slip   <= delay_best_slip;
                    chosen_valid  <= 1'b1;
                    next_pending  <= 1'b1;
                    band_spacing  <= band_end - prev_end;
                    slip_rises    <= delay_best_slip == prev_slip + 4'd1;
                    spacing_known <= prev_valid && prev_adjacent && band_end != 8'd255;
                end else if (next_pending) begin
                    next_pending <= 1'b0;
                    if (chosen_adjacent && chosen_start != 8'd0) begin
                        band_spacing  <= delay_best_start - chosen_start;
                        slip_rises    <= delay_best_slip == chosen_slip + 4'd1;
                        spacing_known <= 1'b1;
                    end
                end
            end

            if (abort) begin
                state           <= IDLE;
                restart_pending <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        if (trim_load) trim_code <= (trim_value == 6'b100000) ? -6'sd31 : trim_value;
                        if (start) begin
                            trim_moves    <= 2'd0;
                            wide_done     <= 1'b0;
                            sweep         <= DELAY_FIRST;
                            sweep_code    <= 8'd0;
                            vref_try      <= VREF_START;
                            vref_up       <= VREF_START;
                            vref_down     <= VREF_START;
                            up_end        <= 1'b0;
                            down_end      <= 1'b0;
                            go_up         <= 1'b1;
                            slip_found    <= 1'b0;
                            trn_burst     <= 1'b0;
                            run_clear     <= 1'b1;
                            settle_long   <= 1'b1;
                            count         <= 5'd0;
                            chosen_valid  <= 1'b0;
                            prev_valid    <= 1'b0;
                            next_pending  <= 1'b0;
                            spacing_known <= 1'b0;
                            trained       <= 1'b0;
                            state         <= SETTLE;
                        end else if (update && trained) begin
                            sweep      <= TRACK;
                            sweep_code <= low_first;
                            state      <= TRACK_START;
                        end
                    end

                    SETTLE: begin
                        count <= count + 5'd1;
                        if (count >= (settle_long ? SETTLE_VREF : SETTLE_DELAY) - 1) state <= REQUEST;
                    end

                    REQUEST: begin
                        trn_req    <= 1'b1;
                        mismatch   <= 8'd0;
                        zero_miss  <= 8'd0;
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
                            if (word_count != 2'd0) begin
                                mismatch  <= mismatch | word_differs;
                                zero_miss <= zero_miss | zero_differs;
                            end
                            if (word_count == 2'd2) state <= EVALUATE;
                        end
                    end

                    // The trackers take this code's result on the way out
                    EVALUATE: begin
                        count <= 5'd0;
                        state <= SETTLE;
                        if (sweep == TRACK) begin
                            // One read a code can miss on noise, so a miss at the run's inner end
                            // of a window is read once more before it counts
                            if (inner_miss && !track_retried && !restart_pending) begin
                                track_retried <= 1'b1;
                            end else begin
                                track_retried <= 1'b0;
                                track_first <= 1'b0;
                                track_sum   <= track_upper ? track_sum + 13'(zero_term) : track_sum - 13'(zero_term);
                                if (!track_upper) begin
                                    // last failing code, every lone zero failing at the first
                                    // code and all passing at the last
                                    if (mismatch != 8'd0) begin
                                        found_low <= sweep_code;
                                        low_seen  <= 1'b1;
                                    end
                                    if (zero_miss != 8'hFF && !zero_low_seen) begin
                                        zero_low      <= sweep_code;
                                        zero_low_seen <= 1'b1;
                                    end
                                    if ((track_first && (low_clipped ? mismatch == 8'd0 : zero_miss != 8'hFF))
                                        || (sweep_end && (zero_miss != 8'd0 || mismatch != 8'd0)))
                                        track_bad <= 1'b1;
                                end else begin
                                    // first failing code, all passing at the first code and every
                                    // lone zero failing at the last
                                    if (mismatch != 8'd0 && !high_seen) begin
                                        found_high <= sweep_code;
                                        high_seen  <= 1'b1;
                                    end
                                    if (zero_miss != 8'hFF) zero_high <= sweep_code;
                                    if ((track_first && (zero_miss != 8'd0 || mismatch != 8'd0))
                                        || (sweep_end && (high_clipped ? mismatch == 8'd0 : zero_miss != 8'hFF)))
                                        track_bad <= 1'b1;
                                end
                                if (restart_pending) begin
                                    state <= TRACK_START;
                                end else if (!sweep_end) begin
                                    sweep_code <= sweep_code + 8'd1;
                                end else if (!track_upper) begin
                                    track_upper <= 1'b1;
                                    track_first <= 1'b1;
                                    sweep_code  <= high_first;
                                end else begin
                                    state <= TRACK_END;
                                end
                            end
                        end else if (!sweep_end) begin
                            sweep_code  <= sweep_code + 8'd1;
                            settle_long <= (sweep == VREF_SWEEP);
                        end else begin
                            count <= {1'b0, gather_first};
                            state <= GATHER;
                        end
                    end

                    GATHER: begin
                        count <= count + 5'd1;
                        case (sweep)
                            // Take the chosen band's run and its slip. Until then every read is
                            // compared at its own guessed slip, so that each band passes at its own.
                            DELAY_FIRST: begin
                                if (gather_index == 4'd8) begin
                                    count       <= 5'd0;
                                    state       <= SETTLE;
                                    sweep_code  <= 8'd0;
                                    run_clear   <= 1'b1;
                                    settle_long <= 1'b1;
                                    if (chosen_valid) begin
                                        trained_delay <= centre_value[7:0];
                                        slip          <= chosen_slip;
                                        slip_found    <= 1'b1;
                                        sweep         <= VREF_SWEEP;
                                    end else begin
                                        prev_valid    <= 1'b0;
                                        next_pending  <= 1'b0;
                                        spacing_known <= 1'b0;
                                        if (try_up) begin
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
                                end
                            end

                            VREF_SWEEP: begin
                                if (any_bit_blind) begin
                                    no_eye <= 1'b1;
                                    fail   <= 1'b1;
                                    state  <= IDLE;
                                end else begin
                                    trained_vref[gather_index[2:0]] <= centre_value[6:0];
                                    if (gather_index == gather_last) begin
                                        count       <= 5'd0;
                                        state       <= SETTLE;
                                        sweep       <= DELAY_SECOND;
                                        sweep_code  <= window_first;
                                        run_clear   <= 1'b1;
                                        settle_long <= 1'b1;
                                        centre_sum  <= 15'sd0;
                                        zero_blind  <= 1'b0;
                                    end
                                end
                            end

                            // Keep the delay of the window unless the byte's run lies outside
                            // it. A moved delay gets one more trim sweep, which moves the trim
                            // only by more than a step, as a second move does.
                            DELAY_WIDE: begin
                                count <= 5'd0;
                                state <= IDLE;
                                if (delay_best_length == 9'd0) begin
                                    no_eye <= 1'b1;
                                    fail   <= 1'b1;
                                end else if (wide_outside) begin
                                    trained_delay <= centre_value[7:0];
                                    trim_moves    <= 2'd1;
                                    centre_sum    <= 15'sd0;
                                    zero_blind    <= 1'b0;
                                    sweep         <= DELAY_SECOND;
                                    state         <= WINDOW;
                                end else begin
                                    done    <= 1'b1;
                                    trained <= edges_valid && !zero_blind;
                                end
                            end

                            // After the training burst's pass the window is read again with the
                            // trim burst, and after that the trim is scaled and moved. The
                            // training burst's pass also keeps the lone zeros' split and reach,
                            // and the byte's run its failing edges, for the tracking updates.
                            default: begin
                                if (gather_double) begin
                                    if (two_pass)
                                        centre_sum <= add_centre ? centre_sum + $signed({6'd0, centre_value})
                                                                 : centre_sum - $signed({6'd0, centre_value});
                                    if (!trn_burst) begin
                                        if (gather_index == 4'd0) begin
                                            split_train <= $signed({4'd0, centre_value});
                                            reach_low   <= below_byte;
                                            reach_high  <= above_byte;
                                        end else begin
                                            split_train <= gather_index[0] ? split_train - $signed({4'd0, centre_value})
                                                                           : split_train + $signed({4'd0, centre_value});
                                            if (below_byte > reach_low) reach_low <= below_byte;
                                            if (above_byte > reach_high) reach_high <= above_byte;
                                        end
                                    end
                                    zero_blind <= zero_blind || gather_length == 9'd0;
                                end else if (delay_best_length != 9'd0) begin
                                    trained_delay <= centre_value[7:0];
                                    edge_low      <= delay_best_start - 8'd1;
                                    edge_high     <= band_end + 8'd1;
                                    edges_valid   <= !delay_best_cut;
                                end
                                if (gather_index == gather_last) begin
                                    count <= 5'd0;
                                    if (two_pass && !trn_burst) begin
                                        trn_burst   <= 1'b1;
                                        pass_clear  <= 1'b1;
                                        sweep_code  <= window_first;
                                        settle_long <= 1'b0;
                                        state       <= SETTLE;
                                    end else begin
                                        trn_burst    <= 1'b0;
                                        trim_product <= 23'sd0;
                                        state        <= TRIM_MOVE;
                                        if (two_pass) state <= TRIM_SCALE;
                                    end
                                end
                            end
                        endcase
                    end

                    WINDOW: begin
                        count       <= 5'd0;
                        state       <= SETTLE;
                        sweep_code  <= window_first;
                        run_clear   <= 1'b1;
                        settle_long <= 1'b1;
                    end

                    TRIM_SCALE: begin
                        count        <= count + 5'd1;
                        trim_product <= (trim_product <<< 1) + product_term;
                        if (count[2:0] == 3'd7) state <= TRIM_MOVE;
                    end

                    // Move the trim and sweep again, at most twice, the second time only when
                    // more than a trim step is left. An update moves the delay, edges and trim
                    // here, or steps to the next band, unless a restart came in the meantime.
                    TRIM_MOVE: begin
                        count <= 5'd0;
                        if (sweep == TRACK) begin
                            if (restart_pending) begin
                                state <= TRACK_START;
                            end else begin
                                state       <= IDLE;
                                update_done <= 1'b1;
                                band_step   <= step_up || step_down;
                                if (move_any) begin
                                    trim_code  <= trim_next;
                                    trim_limit <= trim_next == 6'sd31 || trim_next == -6'sd31;
                                end
                                trained_delay <= kept_sum[8:1] + step_move;
                                edge_low      <= kept_low + step_move;
                                edge_high     <= kept_high + step_move;
                                if (!low_clipped)  reach_low  <= reach_low_diff[8] ? 8'd0 : reach_low_diff[7:0];
                                if (!high_clipped) reach_high <= reach_high_diff[8] ? 8'd0 : reach_high_diff[7:0];
                                if (step_up) slip <= up_slip;
                                if (step_down) slip <= down_slip;
                            end
                        end else begin
                            state       <= SETTLE;
                            sweep_code  <= window_first;
                            run_clear   <= 1'b1;
                            settle_long <= 1'b1;
                            if (delay_best_length == 9'd0 || (zero_blind && trim_moves != 2'd2)) begin
                                no_eye <= 1'b1;
                                fail   <= 1'b1;
                                state  <= IDLE;
                            end else if ((trim_moves == 2'd0 && move_any) || (trim_moves == 2'd1 && move_large)) begin
                                trim_code  <= trim_next;
                                // flag the trim left at an end of its range, not one
                                // that the second move brings back inside it
                                trim_limit <= trim_next == 6'sd31 || trim_next == -6'sd31;
                                trim_moves <= trim_moves + 2'd1;
                                centre_sum <= 15'sd0;
                                zero_blind <= 1'b0;
                                sweep      <= DELAY_TRIM;
                            end else if (window_at_end && !wide_done) begin
                                wide_done  <= 1'b1;
                                sweep      <= DELAY_WIDE;
                                sweep_code <= 8'd0;
                            end else begin
                                done    <= 1'b1;
                                trained <= edges_valid && !zero_blind;
                                state   <= IDLE;
                            end
                        end
                    end

                    // Start or restart the update's sweep at the lower window
                    TRACK_START: begin
                        sweep           <= TRACK;
                        sweep_code      <= low_first;
                        track_upper     <= 1'b0;
                        track_first     <= 1'b1;
                        track_bad       <= 1'b0;
                        low_seen        <= 1'b0;
                        high_seen       <= 1'b0;
                        zero_low_seen   <= 1'b0;
                        track_retried   <= 1'b0;
                        track_sum       <= 13'sd0;
                        restart_pending <= 1'b0;
                        trn_burst       <= 1'b0;
                        settle_long     <= 1'b0;
                        count           <= 5'd0;
                        state           <= SETTLE;
                    end

                    // An edge outside its window changes nothing. Otherwise the change of the
                    // split since training, turned at an odd slip, is doubled to the two
                    // passes' scale of TRIM_SCALE and TRIM_MOVE.
                    TRACK_END: begin
                        count <= 5'd0;
                        if (restart_pending) begin
                            state <= TRACK_START;
                        end else if (!track_found) begin
                            track_lost <= 1'b1;
                            state      <= IDLE;
                        end else begin
                            centre_sum   <= (low_clipped || high_clipped) ? 15'sd0 : 15'(split_change) <<< 1;
                            trim_product <= 23'sd0;
                            state        <= TRIM_SCALE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end

            if (restart && tracking && !abort) restart_pending <= 1'b1;
        end
    end

endmodule
