// Read-training burst constants
`timescale 1ns/1ps

module tb_rd_train_bursts;

    logic         clk = 1'b0;
    logic         trn_req, trn_burst, trim_limit, slip_found, busy, done, fail, no_eye;
    logic [55:0]  vref_codes;
    logic [7:0]   delay_code;
    logic [5:0]   trim_code;
    logic [3:0]   slip;

    rd_train dut (.clk(clk), .rst_n(1'b0), .start(1'b0), .abort(1'b0), .trn_req(trn_req),
                  .trn_burst(trn_burst), .trn_valid(1'b0), .trn_data(128'd0),
                  .vref_codes(vref_codes), .delay_code(delay_code), .trim_load(1'b0),
                  .trim_value(6'd0), .trim_ratio(8'd77), .trim_code(trim_code),
                  .trim_limit(trim_limit), .slip(slip), .slip_found(slip_found), .busy(busy),
                  .done(done), .fail(fail), .no_eye(no_eye), .update(1'b0), .restart(1'b0),
                  .edge_window(8'd4), .band_room(8'd34), .trained(), .tracking(), .update_done(),
                  .track_lost(), .band_step());

    // Print each burst word and the lone zero of each bit as the comparison sees them
    initial begin
        #1;
        $display("BURST 0 0 %h", dut.EVEN_BURST);
        $display("BURST 0 1 %h", dut.ODD_BURST);
        $display("BURST 1 0 %h", dut.EVEN_TRIM_BURST);
        $display("BURST 1 1 %h", dut.ODD_TRIM_BURST);
        $display("ZERO 0 0 %0d", dut.EVEN_ZERO + 16);
        $display("ZERO 0 1 %0d", dut.ODD_ZERO + 16);
        $display("DONE");
        $finish;
    end

endmodule
