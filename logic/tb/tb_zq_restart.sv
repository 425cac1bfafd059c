// ZQ pauses and reruns in the bring-up
`timescale 1ns/1ps

module tb_zq_restart;

    localparam int PD_LAST      = 57;
    localparam int PU_LAST      = 49;
    localparam int LATE_EDGES   = 41;
    localparam int TRAIN_CYCLES = 10;
    localparam int CYCLE_LIMIT  = 80000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic supply_good = 1'b0;
    logic zq_command = 1'b0;
    logic vddq_changing = 1'b0;
    logic rzq_present = 1'b1;
    logic zq_up = 1'b0;
    logic train_done = 1'b0;

    logic       zq_start, zq_abort, zq_done, zq_fail, zq_paused, zq_busy;
    logic       train_start, train_abort, mission, zq_ok, train_ok;
    logic       supply_timeout, zq_timeout, train_timeout;
    logic [2:0] state_code;
    logic [31:0] cycles;
    logic       zq_clk, zq_mode;
    logic [6:0] replica_pd_code, replica_pu_code, pu_code, pd_code;
    logic       no_crossing, confirm_miss, pause_timeout;

    always #1.0 clk = ~clk;

    bringup sequencer (
        .clk(clk), .rst_n(rst_n), .supply_good(supply_good), .zq_command(zq_command),
        .train_command(1'b0), .zq_done(zq_done), .zq_fail(zq_fail), .zq_paused(zq_paused),
        .train_done(train_done), .train_fail(1'b0), .zq_start(zq_start), .zq_abort(zq_abort),
        .train_start(train_start), .train_abort(train_abort), .state_code(state_code),
        .mission(mission), .zq_ok(zq_ok), .train_ok(train_ok), .supply_timeout(supply_timeout),
        .zq_timeout(zq_timeout), .train_timeout(train_timeout), .cycles(cycles));

    zq_loop calibration (
        .clk(clk), .rst_n(rst_n), .start(zq_start), .abort(zq_abort),
        .vddq_changing(vddq_changing), .bus_idle(1'b1), .zq_up(zq_up), .zq_clk(zq_clk),
        .zq_mode(zq_mode), .replica_pd_code(replica_pd_code), .replica_pu_code(replica_pu_code),
        .pu_code(pu_code), .pd_code(pd_code), .busy(zq_busy), .paused(zq_paused), .done(zq_done),
        .fail(zq_fail), .no_crossing(no_crossing), .confirm_miss(confirm_miss),
        .pause_timeout(pause_timeout));

    // Answer each comparison from fixed crossings, up for a weak pd code or a strong pu code.
    // Without RZQ the pd node stays at VDDQ and every pd code reads weak.
    always @(posedge zq_clk) begin
        #0.3;
        if (zq_mode) zq_up = (replica_pu_code > PU_LAST);
        else         zq_up = !rzq_present || (replica_pd_code <= PD_LAST);
    end

    // Stand in for training
    always @(posedge clk) begin
        train_done <= 1'b0;
        if (train_start) begin
            repeat (TRAIN_CYCLES) @(posedge clk);
            train_done <= 1'b1;
        end
    end

    // Count the calibration's running cycles since the command, and the pu clocks of this round
    int active = 0;
    int pu_edges = 0;
    always @(posedge clk) begin
        if (zq_start)                         active <= 0;
        else if (state_code == 3'd2 && !zq_paused) active <= active + 1;
    end
    always @(posedge zq_clk) if (zq_mode) pu_edges = pu_edges + 1;
    always @(negedge zq_mode or posedge zq_paused) pu_edges = 0;

    int elapsed = 0;
    always @(posedge clk) elapsed <= elapsed + 1;

    task automatic report(input string label);
        $display("RESULT %s state=%0d pu=%0d pd=%0d zq_ok=%0d zq_timeout=%0d no_crossing=%0d confirm_miss=%0d pause_timeout=%0d cycles=%0d",
                 label, state_code, pu_code, pd_code, zq_ok, zq_timeout, no_crossing, confirm_miss,
                 pause_timeout, elapsed);
    endtask

    task automatic settle(input string label);
        int waited;
        waited = 0;
        while (state_code != 3'd4 && state_code != 3'd5 && waited < CYCLE_LIMIT) begin
            @(posedge clk);
            waited++;
        end
        if (waited >= CYCLE_LIMIT) $display("STUCK %s in state %0d after %0d cycles", label, state_code, waited);
        report(label);
    endtask

    task automatic command();
        @(posedge clk);
        zq_command <= 1'b1;
        @(posedge clk);
        zq_command <= 1'b0;
        repeat (2) @(posedge clk);
    endtask

    task automatic pause(input int length);
        vddq_changing <= 1'b1;
        repeat (length) @(posedge clk);
        vddq_changing <= 1'b0;
    endtask

    string scenario;
    int    pauses;
    int    length;
    int    period;

    // Pause late in each pu confirmation, so the last one starts after the old hold limit
    task automatic late_pauses();
        for (int k = 0; k < pauses; k++) begin
            wait (pu_edges >= LATE_EDGES);
            @(posedge clk);
            $display("PAUSE %0d at active cycle %0d", k + 1, active);
            pause(length);
        end
        settle("late");
    endtask

    // Fail without RZQ, then calibrate again with it in place
    task automatic missing_rzq();
        settle("failed");
        rzq_present = 1'b1;
        command();
        settle("rerun");
    endtask

    // Fail on a pause that never ends, then calibrate again on a quiet VDDQ
    task automatic long_pause();
        wait (pu_edges >= 10);
        vddq_changing <= 1'b1;
        settle("failed");
        vddq_changing <= 1'b0;
        command();
        settle("rerun");
    endtask

    // Keep VDDQ changing too often for a calibration to finish
    task automatic repeated_pauses();
        fork
            forever begin
                pause(length);
                repeat (period - length) @(posedge clk);
            end
        join_none
        settle("repeat");
        disable fork;
    endtask

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) scenario = "plain";
        if (!$value$plusargs("pauses=%d", pauses)) pauses = 5;
        if (!$value$plusargs("length=%d", length)) length = 50;
        if (!$value$plusargs("period=%d", period)) period = 900;
        $display("scenario %s", scenario);

        repeat (4) @(posedge clk);
        rst_n <= 1'b1;
        repeat (20) @(posedge clk);
        if (scenario == "missing_rzq") rzq_present = 1'b0;
        supply_good <= 1'b1;

        if (scenario == "late")             late_pauses();
        else if (scenario == "missing_rzq") missing_rzq();
        else if (scenario == "long_pause")  long_pause();
        else if (scenario == "repeat")      repeated_pauses();
        else if (scenario == "plain")       settle("plain");
        else                                $display("UNKNOWN_SCENARIO %s", scenario);
        $display("DONE");
        $finish;
    end

endmodule
