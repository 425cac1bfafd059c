// Read-training tracking driver
`timescale 1ns/1ps

module tb_rd_train_track;

    localparam int READ_LATENCY = 8;
    localparam int CYCLE_LIMIT  = 120000;
    localparam int UPDATE_LIMIT = 5000;
    localparam int EVEN_ZERO    = 30;
    localparam int ODD_ZERO     = 29;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         start = 1'b0;
    logic         update = 1'b0;
    logic         restart = 1'b0;
    logic         trn_req;
    logic         trn_burst;
    logic         trn_valid = 1'b0;
    logic [127:0] trn_data = '0;
    logic [55:0]  vref_codes;
    logic [7:0]   delay_code;
    logic [5:0]   trim_code;
    logic         trim_limit;
    logic [3:0]   slip;
    logic         slip_found, busy, done, fail, no_eye;
    logic         trained, tracking, update_done, track_lost, band_step;

    logic [31:0]  even_burst;
    logic [31:0]  odd_burst;
    int           bands;
    int           band_first [3];
    int           band_last [3];
    int           band_slip [3];
    int           zero_below;
    int           zero_above;
    int           window;
    int           ratio;
    real          odd_ps;
    real          delay_step_ps;
    real          trim_step_ps;
    int           move = 0;
    real          odd_extra_ps = 0.0;
    int           reads = 0;

    always #1.0 clk = ~clk;

    rd_train dut (.clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .trn_req(trn_req),
                  .trn_burst(trn_burst), .trn_valid(trn_valid), .trn_data(trn_data),
                  .vref_codes(vref_codes), .delay_code(delay_code), .trim_load(1'b0),
                  .trim_value(6'd0), .trim_ratio(8'(ratio)), .trim_code(trim_code),
                  .trim_limit(trim_limit), .slip(slip), .slip_found(slip_found), .busy(busy),
                  .done(done), .fail(fail), .no_eye(no_eye), .update(update), .restart(restart),
                  .edge_window(8'(window)), .band_room(8'd34), .trained(trained),
                  .tracking(tracking), .update_done(update_done), .track_lost(track_lost),
                  .band_step(band_step));

    // The byte passes in each band moved by `move` codes, at the band's slip. Around it each
    // lone zero passes zero_below codes further down and zero_above codes further up, its
    // clk_o runs moved down by the odd timing less the trim in delay steps. A failing byte has
    // the bit after the lone one flipped and a failing lone zero reads high. The trim burst is
    // the training burst one bit earlier with a one after it.
    function automatic logic [47:0] stream_of(int bit_index, int code, int trim, bit trim_burst);
        logic [47:0] stream;
        logic [31:0] burst;
        int          band;
        int          position;
        real         shift;
        real         low, high;
        band = -1;
        for (int k = 0; k < bands; k++)
            if (code >= band_first[k] + move - zero_below - 8 && code <= band_last[k] + move + zero_above + 8)
                band = k;
        if (band < 0) return 48'd0;
        burst = (bit_index % 2 == 0) ? even_burst : odd_burst;
        if (trim_burst) burst = {1'b1, burst[31:1]};
        stream = {16'd0, burst} << band_slip[band];
        if (code < band_first[band] + move || code > band_last[band] + move)
            stream[band_slip[band] + 1] = 1'b1;
        position = band_slip[band] + ((bit_index % 2 == 0) ? EVEN_ZERO : ODD_ZERO) - (trim_burst ? 1 : 0);
        shift    = (position % 2 == 1) ? (odd_ps + odd_extra_ps + trim * trim_step_ps) / delay_step_ps : 0.0;
        low      = band_first[band] + move - zero_below - shift;
        high     = band_last[band] + move + zero_above - shift;
        if (code < low || code > high) stream[position] = 1'b1;
        return stream;
    endfunction

    always @(posedge clk) begin
        if (trn_req) begin
            logic [47:0] streams [8];
            reads++;
            for (int b = 0; b < 8; b++)
                streams[b] = stream_of(b, delay_code, $signed(trim_code), trn_burst);
            repeat (READ_LATENCY) @(posedge clk);
            for (int word = 0; word < 3; word++) begin
                #0.2;
                trn_valid = 1'b1;
                for (int b = 0; b < 8; b++) trn_data[16*b +: 16] = streams[b][16*word +: 16];
                @(posedge clk);
            end
            #0.2;
            trn_valid = 1'b0;
        end
    end

    task automatic show_codes(input string label);
        $display("%s %0d %0d %0d %0d %0d %0d", label, delay_code, slip, $signed(trim_code),
                 dut.edge_low, dut.edge_high, trained);
    endtask

    // One update: pulse update and wait for its end. With restart_after > 0, the runs move to
    // then_move and restart is pulsed once that many reads of the update have been answered.
    task automatic run_update(input int number, input int restart_after, input int then_move);
        int  cycles;
        int  first_read;
        bit  ended;
        bit  lost;
        bit  stepped;
        ended      = 1'b0;
        lost       = 1'b0;
        stepped    = 1'b0;
        first_read = reads;
        @(negedge clk);
        update = 1'b1;
        @(negedge clk);
        update = 1'b0;
        for (cycles = 1; cycles < UPDATE_LIMIT && !ended; cycles++) begin
            if (restart_after > 0 && reads - first_read == restart_after) begin
                move          = then_move;
                restart       = 1'b1;
                restart_after = 0;
            end else begin
                restart = 1'b0;
            end
            @(posedge clk);
            #0.1;
            if (update_done || track_lost) begin
                ended   = 1'b1;
                lost    = track_lost;
                stepped = band_step;
            end
            @(negedge clk);
        end
        restart = 1'b0;
        if (!ended) $fatal(1, "update %0d did not end in %0d cycles", number, UPDATE_LIMIT);
        @(negedge clk);
        if (busy) $fatal(1, "update %0d ended with the logic busy", number);
        $display("UPDATE %0d %s %0d %0d %0d", number, lost ? "LOST" : "DONE", stepped,
                 reads - first_read, cycles);
        show_codes("CODES");
    endtask

    task automatic read_int(input string name, output int value);
        if (!$value$plusargs($sformatf("%s=%%d", name), value)) $fatal(1, "no %s", name);
    endtask

    task automatic read_real(input string name, output real value);
        if (!$value$plusargs($sformatf("%s=%%f", name), value)) $fatal(1, "no %s", name);
    endtask

    // Train on the bands, then run each update with its move and added odd timing
    initial begin
        int updates;
        int restart_after;
        int then_move;
        if (!$value$plusargs("even=%h", even_burst)) $fatal(1, "no even burst");
        if (!$value$plusargs("odd=%h", odd_burst)) $fatal(1, "no odd burst");
        read_int("bands", bands);
        if (bands < 1 || bands > 3) $fatal(1, "%0d bands, not 1 to 3", bands);
        for (int k = 0; k < bands; k++) begin
            read_int($sformatf("first%0d", k), band_first[k]);
            read_int($sformatf("last%0d", k), band_last[k]);
            read_int($sformatf("slip%0d", k), band_slip[k]);
            if (band_first[k] > band_last[k] || band_slip[k] < 0 || band_slip[k] > 14)
                $fatal(1, "band %0d: codes %0d to %0d at slip %0d", k, band_first[k], band_last[k], band_slip[k]);
        end
        read_int("below", zero_below);
        read_int("above", zero_above);
        read_int("window", window);
        read_int("ratio", ratio);
        read_real("odd_ps", odd_ps);
        read_real("delay_step", delay_step_ps);
        read_real("trim_step", trim_step_ps);
        read_int("updates", updates);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        for (int cycle = 0; cycle < CYCLE_LIMIT && !(done || fail); cycle++) @(negedge clk);
        if (!(done || fail)) $fatal(1, "training did not end in %0d cycles", CYCLE_LIMIT);
        $display("TRAINED %0d %0d", done, trained);
        $display("BAND %0d %0d %0d %0d %0d", dut.band_spacing, dut.spacing_known, dut.slip_rises,
                 dut.reach_low, dut.reach_high);
        show_codes("CODES");

        for (int k = 0; k < updates; k++) begin
            read_int($sformatf("move%0d", k), move);
            read_real($sformatf("odd_extra%0d", k), odd_extra_ps);
            if (!$value$plusargs($sformatf("restart%0d=%%d", k), restart_after)) restart_after = 0;
            if (!$value$plusargs($sformatf("then%0d=%%d", k), then_move)) then_move = move;
            run_update(k, restart_after, then_move);
        end
        $display("DONE");
        $finish;
    end

endmodule
