// Tracking updates, bus hold and ZQ in mission
`timescale 1ns/1ps

module tb_track;

    localparam logic [7:0] CONTROL  = 8'h00;
    localparam logic [7:0] STATUS   = 8'h14;
    localparam logic [7:0] TRACK    = 8'h40;
    localparam logic [7:0] INTERVAL = 8'h44;
    localparam logic [7:0] WINDOW   = 8'h48;

    logic wclk = 1'b0;
    logic qclk = 1'b0;
    logic rst_n = 1'b0;
    logic supply_good = 1'b0;
    logic vddq_changing = 1'b0;
    logic psel = 1'b0;
    logic penable = 1'b0;
    logic pwrite = 1'b0;
    logic [7:0]  paddr = 8'h00;
    logic [31:0] pwdata = 32'd0;
    logic zq_up = 1'b0;
    logic wr_cmd = 1'b0;
    logic rd_cmd = 1'b0;
    logic track_req = 1'b0;
    logic supply_step = 1'b0;
    logic supply_settled = 1'b1;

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

    dq_ctrl_top dut (
        .wclk(wclk), .qclk(qclk), .rclk(1'b0), .rst_n(rst_n), .supply_good(supply_good),
        .vddq_changing(vddq_changing), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .pu_code(pu_code), .pd_code(pd_code), .zq_pu_code(zq_pu_code), .zq_pd_code(zq_pd_code),
        .zq_mode(zq_mode), .zq_clk(zq_clk), .zq_up(zq_up), .vref_codes(vref_codes),
        .delay_code(delay_code), .dcc_sgn(dcc_sgn), .dcc_mag(dcc_mag), .rd_en(rd_en), .odt_en(odt_en),
        .ctle_en(ctle_en), .ctle_boost(ctle_boost), .oe(oe), .trn_req(trn_req), .trn_burst(trn_burst),
        .trn_valid(1'b0), .trn_data(128'd0), .wr_cmd(wr_cmd), .rd_cmd(rd_cmd), .track_req(track_req),
        .supply_step(supply_step), .supply_settled(supply_settled), .bus_hold(bus_hold),
        .tx_valid(tx_valid), .tx_nibble(tx_nibble), .rx_nibble(4'd0), .mission(mission),
        .state_code(state_code));

    // Comparator with fixed crossings, and without RZQ every pd code reads weak
    int  pd_last = 57;
    int  pu_last = 49;
    bit  rzq_present = 1'b1;
    always @(posedge zq_clk) begin
        #0.3;
        if (zq_mode) zq_up = (zq_pu_code > pu_last);
        else         zq_up = !rzq_present || (zq_pd_code <= pd_last);
    end

    // Events of each word cycle, printed with the cycle they happened in
    int   cycle = 0;
    int   ticks = 0;
    int   ends = 0;
    bit   watch = 1'b0;
    int   checked = 0;
    int   unknown = 0;
    logic last_hold = 1'b0;
    logic [2:0] last_state = 3'd0;
    logic [13:0] last_pair = {7'd64, 7'd64};
    logic [7:0]  last_delay = 8'd100;
    always @(posedge wclk) begin
        if (rst_n) begin
            if (state_code !== last_state)
                $display("STATE cycle=%0d state=%0d", cycle, state_code);
            if (bus_hold !== last_hold)
                $display("HOLD cycle=%0d level=%0d", cycle, bus_hold);
            if (track_req)
                $display("REQUEST cycle=%0d", cycle);
            if (supply_step)
                $display("STEP cycle=%0d", cycle);
            if (dut.zq_tick) begin
                ticks++;
                $display("TICK cycle=%0d", cycle);
            end
            if (dut.zq_start)
                $display("ZQSTART cycle=%0d state=%0d hold=%0d", cycle, state_code, bus_hold);
            if (dut.update)
                $display("UPDATE cycle=%0d gate=%0d write=%0d hold=%0d", cycle, dut.gate_busy,
                         dut.write_busy, bus_hold);
            if (dut.restart)
                $display("RESTART cycle=%0d", cycle);
            if (dut.update_done || dut.track_lost || dut.update_abort) begin
                ends++;
                $display("END cycle=%0d lost=%0d abort=%0d", cycle, dut.track_lost, dut.update_abort);
            end
            if (dut.read_mission)
                $display("READ cycle=%0d hold=%0d step=%0d", cycle, bus_hold, dut.step_wait);
            if (dut.write_mission)
                $display("WRITE cycle=%0d hold=%0d", cycle, bus_hold);
            if ({pu_code, pd_code} !== last_pair)
                $display("PAIR cycle=%0d pu=%0d pd=%0d rd_en=%0d odt_en=%0d oe=%0d updating=%0d", cycle,
                         pu_code, pd_code, rd_en, odt_en, oe, dut.updating);
            if (delay_code !== last_delay)
                $display("DELAY cycle=%0d code=%0d rd_en=%0d odt_en=%0d oe=%0d", cycle, delay_code,
                         rd_en, odt_en, oe);
        end
        last_state <= state_code;
        last_hold  <= bus_hold;
        last_pair  <= {pu_code, pd_code};
        last_delay <= delay_code;
        cycle      <= cycle + 1;
    end

    // Check every output for X or Z once reset has been applied
    always @(negedge qclk) begin
        if (watch) begin
            checked++;
            if ((^{prdata, pready, pslverr, pu_code, pd_code, zq_pu_code, zq_pd_code, zq_mode, zq_clk,
                   vref_codes, delay_code, dcc_sgn, dcc_mag, rd_en, odt_en, ctle_en, ctle_boost, oe,
                   trn_req, trn_burst, tx_valid, tx_nibble, mission, state_code, bus_hold}) === 1'bx) begin
                unknown++;
                if (unknown <= 5)
                    $display("UNKNOWN cycle=%0d hold=%b state=%b codes=%h %h delay=%h", cycle, bus_hold,
                             state_code, pu_code, pd_code, delay_code);
            end
        end
    end

    task automatic mark(input string name);
        $display("MARK cycle=%0d name=%s", cycle, name);
    endtask

    task automatic apb(input logic [7:0] address, input logic write, input logic [31:0] data,
                       output logic [31:0] value);
        @(posedge wclk);
        psel    <= 1'b1;
        penable <= 1'b0;
        pwrite  <= write;
        paddr   <= address;
        pwdata  <= data;
        @(posedge wclk);
        penable <= 1'b1;
        @(posedge wclk);
        value = prdata;
        psel    <= 1'b0;
        penable <= 1'b0;
        pwrite  <= 1'b0;
    endtask

    task automatic write_register(input logic [7:0] address, input logic [31:0] data);
        logic [31:0] ignored;
        apb(address, 1'b1, data, ignored);
    endtask

    task automatic show_register(input string name, input logic [7:0] address);
        logic [31:0] value;
        apb(address, 1'b0, 32'd0, value);
        $display("REG cycle=%0d value=%0d name=%s", cycle, value, name);
    endtask

    // Raise one of the command inputs for one cycle
    task automatic pulse(input string name);
        @(posedge wclk);
        if (name == "read")         rd_cmd      <= 1'b1;
        else if (name == "write")   wr_cmd      <= 1'b1;
        else if (name == "request") track_req   <= 1'b1;
        else if (name == "step")    supply_step <= 1'b1;
        else                        $display("UNKNOWN_INPUT %s", name);
        @(posedge wclk);
        if (name == "read")         rd_cmd      <= 1'b0;
        else if (name == "write")   wr_cmd      <= 1'b0;
        else if (name == "request") track_req   <= 1'b0;
        else if (name == "step")    supply_step <= 1'b0;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge wclk);
    endtask

    task automatic wait_hold(input logic level);
        while (bus_hold !== level) @(posedge wclk);
    endtask

    task automatic wait_ends(input int count);
        while (ends < count) @(posedge wclk);
    endtask

    task automatic wait_mission();
        while (state_code !== 3'd4) @(posedge wclk);
    endtask

    task automatic bring_up();
        repeat (4) @(posedge wclk);
        watch = 1'b1;
        repeat (4) @(posedge wclk);
        rst_n <= 1'b1;
        repeat (20) @(posedge wclk);
        supply_good <= 1'b1;
        wait_mission();
    endtask

    // Interval 1, then 2, then 0, which stops the timer
    task automatic timer();
        show_register("track", TRACK);
        show_register("interval", INTERVAL);
        show_register("window", WINDOW);
        write_register(INTERVAL, 32'd1);
        mark("interval 1");
        while (ticks < 2) @(posedge wclk);
        write_register(INTERVAL, 32'd2);
        mark("interval 2");
        while (ticks < 4) @(posedge wclk);
        write_register(INTERVAL, 32'd0);
        mark("interval 0");
        cycles(40000);
    endtask

    // Requests on an idle bus, after a read, after a write, with commands during the hold
    task automatic request();
        mark("idle");
        pulse("request");
        wait_ends(1);
        cycles(20);

        dut.training.update_cycles = 200;
        dut.training.read_every = 36;
        mark("read then request");
        pulse("read");
        cycles(1);
        pulse("request");
        wait_hold(1'b1);
        cycles(20);
        mark("read then write kept");
        pulse("read");
        cycles(4);
        pulse("write");
        wait_hold(1'b0);
        cycles(60);

        mark("write then request");
        pulse("write");
        pulse("request");
        wait_hold(1'b1);
        cycles(20);
        mark("write then read kept");
        pulse("write");
        cycles(4);
        pulse("read");
        wait_hold(1'b0);
        cycles(60);

        mark("reads held high");
        @(posedge wclk);
        rd_cmd <= 1'b1;
        cycles(50);
        pulse("request");
        wait_hold(1'b1);
        wait_hold(1'b0);
        cycles(60);
        rd_cmd <= 1'b0;
        cycles(40);

        mark("two reads in a hold");
        pulse("request");
        wait_hold(1'b1);
        cycles(10);
        pulse("read");
        cycles(3);
        pulse("read");
        wait_hold(1'b0);
        cycles(40);
        show_register("status", STATUS);
        write_register(TRACK, 32'h6);
        show_register("status cleared", STATUS);

        mark("zq command in an update");
        pulse("request");
        wait_hold(1'b1);
        cycles(20);
        write_register(CONTROL, 32'h5);
        mark("zq command");
        wait_hold(1'b0);
        cycles(10);
        wait_mission();
        cycles(20);
        show_register("status", STATUS);
    endtask

    // A step holds reads until the update after it, and a step within that update restarts it
    task automatic step();
        dut.training.update_cycles = 200;
        dut.training.read_every = 36;
        mark("step");
        supply_settled <= 1'b0;
        pulse("step");
        cycles(10);
        mark("read");
        pulse("read");
        cycles(10);
        mark("write");
        pulse("write");
        cycles(100);
        mark("request");
        pulse("request");
        cycles(900);
        @(posedge wclk);
        supply_settled <= 1'b1;
        mark("settled");
        wait_ends(1);
        cycles(60);

        mark("second step");
        supply_settled <= 1'b0;
        pulse("step");
        cycles(300);
        @(posedge wclk);
        supply_settled <= 1'b1;
        mark("settled");
        wait_hold(1'b1);
        cycles(60);
        mark("third step");
        supply_settled <= 1'b0;
        pulse("step");
        cycles(5);
        mark("read");
        pulse("read");
        cycles(200);
        @(posedge wclk);
        supply_settled <= 1'b1;
        mark("settled");
        wait_ends(3);
        cycles(60);
        show_register("status", STATUS);
    endtask

    // ZQ on the timer under reads: a new pair, a missing RZQ, a pause that never ends, and a
    // ZQ command that takes over a rerun
    task automatic zq();
        @(posedge wclk);
        rd_cmd <= 1'b1;
        pd_last = 58;
        write_register(INTERVAL, 32'd1);
        mark("interval 1");
        while (ticks < 1) @(posedge wclk);
        wait_ends(1);
        cycles(100);
        rzq_present = 1'b0;
        mark("rzq removed");
        while (ticks < 2) @(posedge wclk);
        cycles(2600);
        wait_ends(2);
        show_register("status", STATUS);
        write_register(TRACK, 32'h6);
        rzq_present = 1'b1;
        mark("rzq back");
        while (ticks < 3) @(posedge wclk);
        cycles(50);
        vddq_changing <= 1'b1;
        mark("vddq changing");
        cycles(11000);
        show_register("status", STATUS);
        vddq_changing <= 1'b0;
        mark("vddq quiet");
        wait_ends(3);
        cycles(100);
        show_register("status", STATUS);
        while (ticks < 4) @(posedge wclk);
        cycles(20);
        write_register(CONTROL, 32'h5);
        mark("zq command in a rerun");
        cycles(10);
        wait_mission();
        cycles(20);
        rd_cmd <= 1'b0;
        show_register("status after command", STATUS);
    endtask

    // An edge lost in its window, then an update that never ends
    task automatic lost();
        dut.training.lose_next = 1'b1;
        mark("lose");
        pulse("request");
        cycles(10);
        wait_mission();
        cycles(10);
        show_register("status", STATUS);
        write_register(TRACK, 32'h6);
        show_register("status cleared", STATUS);
        dut.training.hang_next = 1'b1;
        mark("hang");
        pulse("request");
        wait_ends(2);
        cycles(10);
        wait_mission();
        cycles(10);
        show_register("status", STATUS);
    endtask

    // Reset in the middle of an update under reads
    task automatic reset_in_update();
        dut.training.update_cycles = 300;
        dut.training.read_every = 36;
        @(posedge wclk);
        rd_cmd <= 1'b1;
        pulse("request");
        wait_hold(1'b1);
        cycles(100);
        mark("reset");
        rst_n <= 1'b0;
        cycles(5);
        rst_n <= 1'b1;
        mark("release");
        wait_mission();
        cycles(20);
        pulse("request");
        cycles(400);
        rd_cmd <= 1'b0;
        show_register("status", STATUS);
    endtask

    string scenario;

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) scenario = "timer";
        $display("scenario %s", scenario);
        bring_up();
        if (scenario == "timer")        timer();
        else if (scenario == "request") request();
        else if (scenario == "step")    step();
        else if (scenario == "zq")      zq();
        else if (scenario == "lost")    lost();
        else if (scenario == "reset")   reset_in_update();
        else begin
            $display("UNKNOWN_SCENARIO %s", scenario);
            $finish;
        end
        $display("RESULT cycle=%0d state=%0d pu=%0d pd=%0d delay=%0d updates=%0d restarts=%0d checked=%0d unknown=%0d",
                 cycle, state_code, pu_code, pd_code, delay_code, dut.training.updates,
                 dut.training.restarts, checked, unknown);
        $display("DONE");
        $finish;
    end

endmodule
