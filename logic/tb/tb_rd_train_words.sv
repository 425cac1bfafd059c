// Read-training word alignment driver
`timescale 1ns/1ps

module tb_rd_train_words;

    localparam int READ_LATENCY = 8;
    localparam int CYCLE_LIMIT  = 60000;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         start = 1'b0;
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

    logic [31:0]  even_burst;
    logic [31:0]  odd_burst;
    int           read_slip;
    int           room;
    int           flip;
    int           bands;
    int           band_first [3];
    int           band_last [3];
    int           band_slip [3];
    int           moved_bands;
    int           moved_first [3];
    int           moved_last [3];
    int           moved_slip [3];
    int           reads = 0;
    bit           ended = 1'b0;
    bit           passed = 1'b0;

    always #1.0 clk = ~clk;

    rd_train dut (.clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .trn_req(trn_req),
                  .trn_burst(trn_burst), .trn_valid(trn_valid), .trn_data(trn_data),
                  .vref_codes(vref_codes), .delay_code(delay_code), .trim_load(1'b0),
                  .trim_value(6'd0), .trim_ratio(8'd77), .trim_code(trim_code),
                  .trim_limit(trim_limit), .slip(slip), .slip_found(slip_found), .busy(busy),
                  .done(done), .fail(fail), .no_eye(no_eye), .update(1'b0), .restart(1'b0),
                  .edge_window(8'd4), .band_room(8'(room)), .trained(), .tracking(), .update_done(),
                  .track_lost(), .band_step());

    // Both bursts placed at the slip of the delay band in use with the idle bus low, one bit
    // flipped on request. Outside every band the bus reads low. A bit whose VREF is off code
    // 64 reads the moved bands where they are given. The trim burst is the training burst one
    // bit earlier with a one after it.
    function automatic logic [47:0] stream_of(int bit_index, int code, int vref, bit trim_burst);
        logic [47:0] stream;
        logic [31:0] burst;
        int          slip_here;
        slip_here = -1;
        if (bands == 0) slip_here = read_slip;
        if (vref != 64 && moved_bands > 0) begin
            for (int k = 0; k < moved_bands; k++)
                if (code >= moved_first[k] && code <= moved_last[k]) slip_here = moved_slip[k];
        end else begin
            for (int k = 0; k < bands; k++)
                if (code >= band_first[k] && code <= band_last[k]) slip_here = band_slip[k];
        end
        if (slip_here < 0) return 48'd0;
        burst  = (bit_index % 2 == 0) ? even_burst : odd_burst;
        if (trim_burst) burst = {1'b1, burst[31:1]};
        stream = {16'd0, burst} << slip_here;
        if (flip >= 0) stream[flip] = ~stream[flip];
        return stream;
    endfunction

    // Answer each request with three read words of every bit's stream of the burst asked for
    always @(posedge clk) begin
        if (trn_req) begin
            logic [47:0] streams [8];
            reads++;
            for (int b = 0; b < 8; b++)
                streams[b] = stream_of(b, delay_code, vref_codes[7*b +: 7], trn_burst);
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

    always @(posedge clk) begin
        if (done || fail) begin
            ended  = 1'b1;
            passed = done;
        end
    end

    // One band's first and last codes and slip from the plusargs prefix+first<k>, prefix+last<k>
    // and prefix+slip<k>, each of which must be given and within the range
    task automatic read_band(input string prefix, input string label, input int k,
                             output int first, output int last, output int slip);
        if (!$value$plusargs($sformatf("%sfirst%0d=%%d", prefix, k), first))
            $fatal(1, "%s %0d has no first code", label, k);
        if (!$value$plusargs($sformatf("%slast%0d=%%d", prefix, k), last))
            $fatal(1, "%s %0d has no last code", label, k);
        if (!$value$plusargs($sformatf("%sslip%0d=%%d", prefix, k), slip))
            $fatal(1, "%s %0d has no slip", label, k);
        if (first < 0 || last > 255 || first > last || slip < 0 || slip > 15)
            $fatal(1, "%s %0d: codes %0d to %0d at slip %0d", label, k, first, last, slip);
    endtask

    // Read the bursts, and the slip of every delay code or up to three bands of delay codes
    // with a slip each, with up to three moved bands off VREF code 64
    initial begin
        if (!$value$plusargs("even=%h", even_burst)) $fatal(1, "no even burst");
        if (!$value$plusargs("odd=%h", odd_burst)) $fatal(1, "no odd burst");
        if (!$value$plusargs("slip=%d", read_slip)) $fatal(1, "no slip");
        if (!$value$plusargs("flip=%d", flip)) flip = -1;
        if (!$value$plusargs("room=%d", room)) room = 34;
        if (!$value$plusargs("bands=%d", bands)) bands = 0;
        if (read_slip < 0 || read_slip > 16) $fatal(1, "slip %0d is not 0 to 16", read_slip);
        if (!$value$plusargs("moved=%d", moved_bands)) moved_bands = 0;
        if (bands < 0 || bands > 3) $fatal(1, "%0d bands, not 0 to 3", bands);
        if (moved_bands < 0 || moved_bands > 3) $fatal(1, "%0d moved bands, not 0 to 3", moved_bands);
        if (moved_bands > 0 && bands == 0) $fatal(1, "moved bands without bands");
        for (int k = 0; k < bands; k++)
            read_band("", "band", k, band_first[k], band_last[k], band_slip[k]);
        for (int k = 0; k < moved_bands; k++)
            read_band("moved_", "moved band", k, moved_first[k], moved_last[k], moved_slip[k]);

        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        for (int cycle = 0; cycle < CYCLE_LIMIT && !ended; cycle++) @(negedge clk);
        if (!ended) $fatal(1, "training did not end in %0d cycles", CYCLE_LIMIT);
        @(negedge clk);
        $display("READS %0d", reads);
        $display("PASSED %0d", passed);
        $display("NO_EYE %0d", no_eye);
        $display("FOUND %0d", slip_found);
        $display("SLIP %0d", slip);
        $display("DELAY %0d", delay_code);
        $display("TRIM %0d", $signed(trim_code));
        $write("VREF");
        for (int b = 0; b < 8; b++) $write(" %0d", vref_codes[7*b +: 7]);
        $display("");
        $display("DONE");
        $finish;
    end

endmodule
