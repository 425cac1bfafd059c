// Read-training trim driver
`timescale 1ns/1ps

module tb_rd_train_trim;

    localparam int READ_LATENCY = 8;
    localparam int CYCLE_LIMIT  = 120000;
    localparam int EYE_FIRST    = 100;
    localparam int EYE_LAST     = 150;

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
    real          odd_ps;
    real          delay_step_ps;
    real          trim_step_ps;
    int           ratio;
    int           reads = 0;
    int           cycles = 0;
    bit           ended = 1'b0;
    bit           passed = 1'b0;

    always #1.0 clk = ~clk;

    rd_train dut (.clk(clk), .rst_n(rst_n), .start(start), .abort(1'b0), .trn_req(trn_req),
                  .trn_burst(trn_burst), .trn_valid(trn_valid), .trn_data(trn_data),
                  .vref_codes(vref_codes),
                  .delay_code(delay_code), .trim_load(1'b0), .trim_value(6'd0),
                  .trim_ratio(8'(ratio)), .trim_code(trim_code), .trim_limit(trim_limit),
                  .slip(slip), .slip_found(slip_found), .busy(busy), .done(done), .fail(fail),
                  .no_eye(no_eye), .update(1'b0), .restart(1'b0), .edge_window(8'd4),
                  .band_room(8'd34), .trained(), .tracking(), .update_done(), .track_lost(),
                  .band_step());

    // Each sampler's bits are right only inside its own eye. The clk_o eye sits the odd
    // timing error, less the trim, below the clk_e eye in delay codes. The trim burst is the
    // training burst one bit earlier with a one after it.
    function automatic logic [47:0] stream_of(int bit_index, int code, int trim, bit trim_burst);
        logic [47:0] stream;
        logic [47:0] on_even;
        logic [31:0] burst;
        real         odd_shift;
        bit          even_ok, odd_ok;
        odd_shift = (odd_ps + trim * trim_step_ps) / delay_step_ps;
        even_ok   = code >= EYE_FIRST && code <= EYE_LAST;
        odd_ok    = code >= EYE_FIRST - odd_shift && code <= EYE_LAST - odd_shift;
        burst     = (bit_index % 2 == 0) ? even_burst : odd_burst;
        if (trim_burst) burst = {1'b1, burst[31:1]};
        stream    = {16'd0, burst} << read_slip;
        on_even   = {24{2'b01}};
        if (!even_ok) stream ^= on_even;
        if (!odd_ok)  stream ^= ~on_even;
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

    always @(posedge clk) begin
        if (busy) cycles++;
        if (done || fail) begin
            ended  = 1'b1;
            passed = done;
        end
    end

    initial begin
        if (!$value$plusargs("even=%h", even_burst)) $fatal(1, "no even burst");
        if (!$value$plusargs("odd=%h", odd_burst)) $fatal(1, "no odd burst");
        if (!$value$plusargs("slip=%d", read_slip)) $fatal(1, "no slip");
        if (!$value$plusargs("odd_ps=%f", odd_ps)) $fatal(1, "no odd timing error");
        if (!$value$plusargs("delay_step=%f", delay_step_ps)) $fatal(1, "no delay step");
        if (!$value$plusargs("trim_step=%f", trim_step_ps)) $fatal(1, "no trim step");
        if (!$value$plusargs("ratio=%d", ratio)) $fatal(1, "no ratio");
        if (read_slip < 0 || read_slip > 15) $fatal(1, "slip %0d is not 0 to 15", read_slip);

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
        $display("CYCLES %0d", cycles);
        $display("PASSED %0d", passed);
        $display("SLIP %0d", slip);
        $display("DELAY %0d", delay_code);
        $display("TRIM %0d", $signed(trim_code));
        $display("LIMIT %0d", trim_limit);
        $display("DONE");
        $finish;
    end

endmodule
