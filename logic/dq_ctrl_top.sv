// DQ slice control top
`timescale 1ns/1ps

module dq_ctrl_top (
    input  logic         wclk,
    input  logic         qclk,
    input  logic         rclk,
    input  logic         rst_n,
    input  logic         supply_good,
    input  logic         vddq_changing,

    input  logic         psel,
    input  logic         penable,
    input  logic         pwrite,
    input  logic [7:0]   paddr,
    input  logic [31:0]  pwdata,
    output logic [31:0]  prdata,
    output logic         pready,
    output logic         pslverr,

    output logic [6:0]   pu_code,
    output logic [6:0]   pd_code,
    output logic [6:0]   zq_pu_code,
    output logic [6:0]   zq_pd_code,
    output logic         zq_mode,
    output logic         zq_clk,
    input  logic         zq_up,

    output logic [55:0]  vref_codes,
    output logic [7:0]   delay_code,
    output logic         dcc_sgn,
    output logic [4:0]   dcc_mag,
    output logic         rd_en,
    output logic         odt_en,
    output logic         ctle_en,
    output logic [1:0]   ctle_boost,
    output logic         oe,
    output logic         trn_req,
    output logic         trn_burst,
    input  logic         trn_valid,
    input  logic [127:0] trn_data,

    input  logic         wr_cmd,
    input  logic         rd_cmd,
    input  logic         track_req,
    input  logic         supply_step,
    input  logic         supply_settled,
    output logic         bus_hold,
    output logic         tx_valid,
    output logic [3:0]   tx_nibble,
    input  logic [3:0]   rx_nibble,
    output logic         mission,
    output logic [2:0]   state_code
);

    localparam int WRITE_WORDS = 8;
    localparam int WRITE_TAIL  = 3;

    // Synchronise reset release and the supply flag
    logic [1:0] reset_sync;
    logic [1:0] supply_sync;
    logic       reset_n;
    logic       reset;
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];
    assign reset   = !reset_n;

    always_ff @(posedge wclk or negedge reset_n) begin
        if (!reset_n) supply_sync <= 2'b00;
        else          supply_sync <= {supply_sync[0], supply_good};
    end

    // Registers
    logic        zq_command;
    logic        train_command;
    logic        mission_enable;
    logic        override_enable;
    logic [3:0]  override_slip;
    logic [3:0]  read_slip;
    logic [6:0]  override_pu;
    logic [6:0]  override_pd;
    logic [7:0]  override_delay;
    logic [55:0] override_vref;
    logic [24:0] status;
    logic        trim_load;
    logic [5:0]  trim_value;
    logic [7:0]  trim_ratio;
    logic [5:0]  trim_code;
    logic [31:0] prbs_errors;
    logic [31:0] prbs_bits;
    logic [31:0] cycles;
    logic        update_request;
    logic        track_enable;
    logic        flag_clear;
    logic [15:0] track_interval;
    logic [7:0]  edge_window;
    logic [7:0]  band_room;
    apb_regs registers (
        .clk(wclk), .rst_n(reset_n), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .zq_command(zq_command), .train_command(train_command), .mission_enable(mission_enable),
        .override_enable(override_enable), .override_slip(override_slip), .override_pu(override_pu),
        .override_pd(override_pd), .override_delay(override_delay), .override_vref(override_vref),
        .trim_load(trim_load), .trim_value(trim_value), .trim_ratio(trim_ratio), .ctle_boost(ctle_boost),
        .trim_code(trim_code), .status(status), .pu_code(pu_code), .pd_code(pd_code), .delay_code(delay_code),
        .read_slip(read_slip), .vref_codes(vref_codes), .prbs_errors(prbs_errors),
        .prbs_bits(prbs_bits), .cycles(cycles), .update_request(update_request),
        .track_enable(track_enable), .flag_clear(flag_clear), .track_interval(track_interval),
        .edge_window(edge_window), .band_room(band_room));

    // Hold register commands while an update runs, and let a retraining after a lost track go first
    logic zq_held, train_held, zq_go, train_go;
    logic updating, retrain;
    assign zq_go    = (zq_command || zq_held) && !updating && !retrain;
    assign train_go = (train_command || train_held) && !updating && !retrain;
    always_ff @(posedge wclk or negedge reset_n) begin
        if (!reset_n) begin
            zq_held    <= 1'b0;
            train_held <= 1'b0;
        end else begin
            zq_held    <= (zq_held || zq_command) && !zq_go;
            train_held <= (train_held || train_command) && !train_go;
        end
    end

    // Sequencer
    logic zq_start, zq_abort, zq_done, zq_fail, zq_paused, zq_busy;
    logic train_start, train_abort, train_done, train_fail, train_busy;
    logic zq_ok, train_ok, supply_timeout, zq_timeout, train_timeout;
    logic zq_tick, zq_rerun, zq_rerun_failed, sequencer_abort;
    bringup sequencer (
        .clk(wclk), .rst_n(reset_n), .supply_good(supply_sync[1]), .zq_command(zq_go),
        .train_command(train_go || retrain), .zq_done(zq_done), .zq_fail(zq_fail),
        .zq_paused(zq_paused), .train_done(train_done), .train_fail(train_fail),
        .zq_tick(zq_tick), .zq_start(zq_start), .zq_abort(zq_abort), .train_start(train_start),
        .train_abort(sequencer_abort), .state_code(state_code), .mission(mission), .zq_ok(zq_ok),
        .train_ok(train_ok), .supply_timeout(supply_timeout), .zq_timeout(zq_timeout),
        .train_timeout(train_timeout), .zq_rerun(zq_rerun), .zq_rerun_failed(zq_rerun_failed),
        .cycles(cycles));

    // ZQ calibration
    logic       bus_idle;
    logic [6:0] zq_loop_pu;
    logic [6:0] zq_loop_pd;
    logic       no_crossing, confirm_miss, pause_timeout;
    zq_loop calibration (
        .clk(wclk), .rst_n(reset_n), .start(zq_start), .abort(zq_abort),
        .vddq_changing(vddq_changing), .bus_idle(bus_idle), .zq_up(zq_up), .zq_clk(zq_clk),
        .zq_mode(zq_mode), .replica_pd_code(zq_pd_code), .replica_pu_code(zq_pu_code),
        .pu_code(zq_loop_pu), .pd_code(zq_loop_pd), .busy(zq_busy), .paused(zq_paused),
        .done(zq_done), .fail(zq_fail), .no_crossing(no_crossing), .confirm_miss(confirm_miss),
        .pause_timeout(pause_timeout));

    // Read training
    logic [55:0] trained_vref;
    logic [7:0]  trained_delay;
    logic [3:0]  trained_slip;
    logic        slip_found;
    logic        no_eye;
    logic        trim_limit;
    logic        update, restart, update_abort;
    logic        trained, update_done, track_lost;
    assign train_abort = sequencer_abort || update_abort;
    rd_train training (
        .clk(wclk), .rst_n(reset_n), .start(train_start), .abort(train_abort),
        .trn_req(trn_req), .trn_burst(trn_burst), .trn_valid(trn_valid), .trn_data(trn_data),
        .vref_codes(trained_vref), .delay_code(trained_delay), .trim_load(trim_load),
        .trim_value(trim_value), .trim_ratio(trim_ratio), .trim_code(trim_code),
        .trim_limit(trim_limit), .slip(trained_slip),
        .slip_found(slip_found), .busy(train_busy), .done(train_done), .fail(train_fail),
        .no_eye(no_eye), .update(update), .restart(restart), .edge_window(edge_window),
        .band_room(band_room), .trained(trained), .tracking(), .update_done(update_done),
        .track_lost(track_lost), .band_step());

    // Codes to the analog side and the read gearbox, or the register values when overridden
    assign pu_code    = override_enable ? override_pu    : zq_loop_pu;
    assign pd_code    = override_enable ? override_pd    : zq_loop_pd;
    assign delay_code = override_enable ? override_delay : trained_delay;
    assign vref_codes = override_enable ? override_vref  : trained_vref;
    assign read_slip  = override_enable ? override_slip  : trained_slip;

    // Trim to the corrector in sign and magnitude
    assign dcc_sgn = trim_code[5];
    assign dcc_mag = trim_code[5] ? 5'(-trim_code) : trim_code[4:0];

    // Tracking updates
    logic gate_busy;
    logic write_busy;
    logic bus_free;
    logic step_wait;
    logic lost_flag, zq_fail_flag, timeout_flag;
    assign bus_free = !gate_busy && !write_busy;
    track_ctrl tracker (
        .clk(wclk), .rst_n(reset_n), .mission(mission), .enable(track_enable),
        .override(override_enable), .interval(track_interval), .software_request(update_request),
        .track_req(track_req), .supply_step(supply_step), .supply_settled(supply_settled),
        .vddq_changing(vddq_changing), .zq_command(zq_go), .train_command(train_go),
        .zq_busy(zq_busy), .zq_rerun(zq_rerun), .zq_rerun_failed(zq_rerun_failed),
        .bus_busy(!bus_free), .trained(trained), .train_busy(train_busy),
        .update_done(update_done), .track_lost(track_lost), .flag_clear(flag_clear),
        .zq_tick(zq_tick), .update(update), .restart(restart), .abort(update_abort),
        .retrain(retrain), .bus_hold(bus_hold), .updating(updating), .step_wait(step_wait),
        .lost_flag(lost_flag), .zq_fail_flag(zq_fail_flag), .timeout_flag(timeout_flag));

    // Mission commands. A command given while the bus is held is kept, one of each kind, and
    // served once the hold drops, a kept read before a write. A second command of a kind
    // already kept is lost and raises command_lost.
    logic mission_on;
    logic read_hold;
    logic read_mission;
    logic write_mission;
    logic read_kept, write_kept;
    logic rd_cmd_last, wr_cmd_last;
    logic command_lost;
    assign mission_on    = mission && mission_enable;
    // A lost track leaves codes off the eye, so reads wait through the cycle that starts the retraining
    assign read_hold     = bus_hold || step_wait || retrain;
    assign read_mission  = mission_on && (rd_cmd || read_kept) && !read_hold && bus_free;
    assign write_mission = mission_on && (wr_cmd || write_kept) && !bus_hold && bus_free
                           && !(read_mission && (read_kept || write_kept));
    always_ff @(posedge wclk or negedge reset_n) begin
        if (!reset_n) begin
            read_kept    <= 1'b0;
            write_kept   <= 1'b0;
            rd_cmd_last  <= 1'b0;
            wr_cmd_last  <= 1'b0;
            command_lost <= 1'b0;
        end else begin
            rd_cmd_last <= rd_cmd;
            wr_cmd_last <= wr_cmd;
            read_kept   <= (read_kept || (mission_on && rd_cmd && read_hold)) && !read_mission;
            write_kept  <= (write_kept || (mission_on && wr_cmd && (bus_hold || read_mission)))
                           && !write_mission;
            if ((read_kept && rd_cmd && !rd_cmd_last) || (write_kept && wr_cmd && !wr_cmd_last))
                command_lost <= 1'b1;
            else if (flag_clear)
                command_lost <= 1'b0;
        end
    end

    // The ZQ pair lands between bursts and never within an update's sweep
    assign bus_idle = bus_free && !updating;

    // Gate the strobe for training reads and mission reads
    rd_gate gate (
        .clk(wclk), .rst_n(reset_n), .read(trn_req || read_mission),
        .burst_cycles(trn_req ? 5'd2 : 5'd8), .rd_en(rd_en), .odt_en(odt_en), .busy(gate_busy));

    // Enable the equaliser with the read termination, a cycle either side of rd_en, so that its
    // outputs settle before the strobe is gated on
    assign ctle_en = odt_en;

    // Write window, generator on for the burst and the driver on until the gearbox empties
    logic [4:0] write_count;
    logic       generate_word;
    always_ff @(posedge wclk or negedge reset_n) begin
        if (!reset_n) begin
            write_count <= 5'd0;
            write_busy  <= 1'b0;
            oe          <= 1'b0;
        end else begin
            if (write_mission) begin
                write_busy  <= 1'b1;
                write_count <= 5'd0;
            end else if (write_busy) begin
                write_count <= write_count + 5'd1;
                if (write_count == WRITE_WORDS + WRITE_TAIL) write_busy <= 1'b0;
            end
            oe <= write_mission || (write_busy && write_count < WRITE_WORDS + WRITE_TAIL);
        end
    end
    assign generate_word = write_busy && write_count < WRITE_WORDS;

    // Write data path
    logic        gen_valid;
    logic [15:0] gen_word;
    prbs7_gen generator (.clk(wclk), .rst(reset), .en(generate_word), .seed(7'h7F),
                         .valid(gen_valid), .word(gen_word));
    tx_gearbox transmit (.wclk(wclk), .qclk(qclk), .rst(reset), .valid(gen_valid), .word(gen_word),
                         .nibble_valid(tx_valid), .nibble(tx_nibble));

    // Read data path
    logic        fifo_valid;
    logic [3:0]  fifo_nibble;
    logic        rx_valid;
    logic [15:0] rx_word;
    logic        prbs_locked;
    rd_fifo fifo (.rclk(rclk), .qclk(qclk), .rd_en(rd_en), .wdata(rx_nibble),
                  .rvalid(fifo_valid), .rdata(fifo_nibble));
    rx_gearbox receive (.wclk(wclk), .qclk(qclk), .rst(reset), .slip(read_slip),
                        .nibble_valid(fifo_valid), .nibble(fifo_nibble), .valid(rx_valid),
                        .word(rx_word));
    prbs7_chk check (.clk(wclk), .rst(reset), .valid(rx_valid), .word(rx_word),
                       .locked(prbs_locked), .err_count(prbs_errors), .bit_count(prbs_bits));

    assign status = {step_wait, updating, bus_hold, command_lost, timeout_flag, zq_fail_flag, lost_flag,
                     trim_limit, slip_found, prbs_locked, no_eye, pause_timeout, confirm_miss, no_crossing, train_timeout,
                     zq_timeout, supply_timeout, 1'b0, mission, train_ok, zq_ok, 1'b0, state_code};

endmodule
