// Reset test of the control top
`timescale 1ns/1ps

module tb_top_reset;

    logic wclk = 1'b0;
    logic qclk = 1'b0;
    logic rclk = 1'b0;
    logic rst_n = 1'b0;
    logic supply_good = 1'b0;
    logic watch = 1'b0;
    int   unknown_cycles = 0;
    int   checked_cycles = 0;

    logic [31:0]  prdata;
    logic         pready, pslverr;
    logic [6:0]   pu_code, pd_code, zq_pu_code, zq_pd_code;
    logic         zq_mode, zq_clk;
    logic [55:0]  vref_codes;
    logic [7:0]   delay_code;
    logic         dcc_sgn;
    logic [4:0]   dcc_mag;
    logic         rd_en, odt_en, ctle_en, oe, trn_req, trn_burst, tx_valid, mission, bus_hold;
    logic [1:0]   ctle_boost;
    logic [3:0]   tx_nibble;
    logic [2:0]   state_code;

    always #0.25 qclk = ~qclk;
    always #1.0  wclk = ~wclk;

    // Hold every input at a known idle level, the strobe clock stopped
    dq_ctrl_top dut (
        .wclk(wclk), .qclk(qclk), .rclk(rclk), .rst_n(rst_n), .supply_good(supply_good),
        .vddq_changing(1'b0), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(8'h14),
        .pwdata(32'd0), .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .pu_code(pu_code), .pd_code(pd_code), .zq_pu_code(zq_pu_code), .zq_pd_code(zq_pd_code),
        .zq_mode(zq_mode), .zq_clk(zq_clk), .zq_up(1'b0), .vref_codes(vref_codes),
        .delay_code(delay_code), .dcc_sgn(dcc_sgn), .dcc_mag(dcc_mag), .rd_en(rd_en), .odt_en(odt_en),
        .ctle_en(ctle_en), .ctle_boost(ctle_boost), .oe(oe), .trn_req(trn_req), .trn_burst(trn_burst),
        .trn_valid(1'b0), .trn_data(128'd0), .wr_cmd(1'b0), .rd_cmd(1'b0), .track_req(1'b0),
        .supply_step(1'b0), .supply_settled(1'b0), .bus_hold(bus_hold), .tx_valid(tx_valid),
        .tx_nibble(tx_nibble), .rx_nibble(4'd0), .mission(mission), .state_code(state_code));

    // Check every output on each qclk edge once reset has been applied.
    // An X or Z bit makes the xor reduction X, which avoids $isunknown on a concatenation.
    always @(negedge qclk) begin
        if (watch) begin
            checked_cycles++;
            if ((^{prdata, pready, pslverr, pu_code, pd_code, zq_pu_code, zq_pd_code, zq_mode,
                   zq_clk, vref_codes, delay_code, dcc_sgn, dcc_mag, rd_en, odt_en, ctle_en, ctle_boost, oe,
                   trn_req, trn_burst, tx_valid, tx_nibble, mission, state_code, bus_hold}) === 1'bx) begin
                unknown_cycles++;
                if (unknown_cycles <= 5)
                    $display("UNKNOWN at %0t ns: prdata %h codes %h %h %h %h vref %h delay %h trim %b %h boost %b flags %b",
                             $time, prdata, pu_code, pd_code, zq_pu_code, zq_pd_code, vref_codes,
                             delay_code, dcc_sgn, dcc_mag, ctle_boost, {pready, pslverr, zq_mode, zq_clk, rd_en,
                             odt_en, ctle_en, oe, trn_req, trn_burst, tx_valid, tx_nibble, mission, state_code,
                             bus_hold});
            end
        end
    end

    // Three word cycles in reset, then release, then the supply comes good
    initial begin
        repeat (3) @(posedge wclk);
        watch = 1'b1;
        $display("reset held, checking outputs");
        repeat (5) @(posedge wclk);
        rst_n = 1'b1;
        $display("reset released");
        repeat (40) @(posedge wclk);
        supply_good = 1'b1;
        $display("supply good, sequencer in state %0d", state_code);
        repeat (400) @(posedge wclk);
        $display("state %0d after %0d checked qclk edges", state_code, checked_cycles);
        $display("UNKNOWN_CYCLES %0d", unknown_cycles);
        if (unknown_cycles == 0 && checked_cycles > 0) $display("RESET_TEST PASS");
        else                                            $display("RESET_TEST FAIL");
        $finish;
    end

endmodule
