// Tracking update control
`timescale 1ns/1ps

module track_ctrl #(
    parameter int UNIT_BITS      = 14,
    parameter int QUIET_CYCLES   = 500,
    parameter int UPDATE_TIMEOUT = 25000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mission,
    input  logic        enable,
    input  logic        override,
    input  logic [15:0] interval,
    input  logic        software_request,
    input  logic        track_req,
    input  logic        supply_step,
    input  logic        supply_settled,
    input  logic        vddq_changing,
    input  logic        zq_command,
    input  logic        train_command,
    input  logic        zq_busy,
    input  logic        zq_rerun,
    input  logic        zq_rerun_failed,
    input  logic        bus_busy,
    input  logic        trained,
    input  logic        train_busy,
    input  logic        update_done,
    input  logic        track_lost,
    input  logic        flag_clear,
    output logic        zq_tick,
    output logic        update,
    output logic        restart,
    output logic        abort,
    output logic        retrain,
    output logic        bus_hold,
    output logic        updating,
    output logic        step_wait,
    output logic        lost_flag,
    output logic        zq_fail_flag,
    output logic        timeout_flag
);

    typedef enum logic [1:0] {IDLE, DRAIN, UPDATE} state_t;
    state_t state;

    assign bus_hold = (state != IDLE);
    assign updating = (state == UPDATE);

    // Synchronise the settled report and the ZQ stop
    logic [1:0] settled_sync;
    logic [2:0] vddq_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settled_sync <= 2'b00;
            vddq_sync    <= 3'b000;
        end else begin
            settled_sync <= {settled_sync[0], supply_settled};
            vddq_sync    <= {vddq_sync[1:0], vddq_changing};
        end
    end
    logic vddq_moving;
    logic vddq_edge;
    assign vddq_moving = vddq_sync[1];
    assign vddq_edge   = vddq_sync[1] ^ vddq_sync[2];

    // Interval timer in units of 2^UNIT_BITS cycles, running only in mission
    logic [UNIT_BITS-1:0] unit_count;
    logic [15:0]          interval_count;
    logic                 unit_end;
    logic                 fire;
    assign unit_end = &unit_count;
    assign fire     = mission && interval != 16'd0 && unit_end && interval_count + 16'd1 >= interval;
    // ZQ runs again on each tick, and once a commanded supply step has settled, because the
    // driver's pull-up legs follow VDD (48.5 ohm at ff after a 5 % step down)
    logic step_settled;
    logic step_settled_last;
    assign zq_tick  = fire || (step_settled && !step_settled_last);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            unit_count     <= '0;
            interval_count <= 16'd0;
        end else if (!mission || interval == 16'd0 || fire) begin
            unit_count     <= '0;
            interval_count <= 16'd0;
        end else begin
            unit_count <= unit_count + 1'b1;
            if (unit_end) interval_count <= interval_count + 16'd1;
        end
    end

    // Supply settled and quiet since the last step
    localparam int QUIET_BITS = $clog2(QUIET_CYCLES + 1);
    logic [QUIET_BITS-1:0] quiet_count;
    logic                  step_ready;
    assign step_ready = (quiet_count == QUIET_BITS'(QUIET_CYCLES));
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                               quiet_count <= '0;
        else if (supply_step || !settled_sync[1]) quiet_count <= '0;
        else if (!step_ready)                     quiet_count <= quiet_count + 1'b1;
    end

    // Conditions for deciding on an update
    logic allowed;
    logic pending;
    logic step_pending;
    logic go;
    logic start_update;
    logic [14:0] update_count;
    logic timed_out;
    assign allowed      = mission && enable && !override && trained;
    assign step_wait    = step_pending && trained;
    assign step_settled = step_pending && step_ready && mission;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) step_settled_last <= 1'b0;
        else        step_settled_last <= step_settled;
    end
    assign go           = allowed && (pending || step_pending) && (!step_pending || step_ready)
                          && !zq_tick && !zq_busy && !zq_rerun && !vddq_moving && !train_busy
                          && !zq_command && !train_command && !retrain;
    assign start_update = (state == DRAIN) && go && !bus_busy;
    assign timed_out    = (update_count >= 15'(UPDATE_TIMEOUT - 1));

    assign abort = updating && timed_out;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            pending      <= 1'b0;
            step_pending <= 1'b0;
            update       <= 1'b0;
            restart      <= 1'b0;
            retrain      <= 1'b0;
            update_count <= 15'd0;
            lost_flag    <= 1'b0;
            zq_fail_flag <= 1'b0;
            timeout_flag <= 1'b0;
        end else begin
            update  <= 1'b0;
            restart <= 1'b0;
            retrain <= 1'b0;

            // Collect requests, dropped whenever no update may run
            if (start_update || !allowed)
                pending <= 1'b0;
            else if ((fire && enable) || track_req || software_request)
                pending <= 1'b1;

            // A step holds mission reads until the update that starts after it ends
            if (!enable || override)
                step_pending <= 1'b0;
            else if (supply_step)
                step_pending <= 1'b1;
            else if (start_update)
                step_pending <= 1'b0;

            case (state)
                IDLE: begin
                    if (go) state <= DRAIN;
                end

                // Hold the bus, let the burst in flight end, then start the update
                DRAIN: begin
                    if (!go) begin
                        state <= IDLE;
                    end else if (!bus_busy) begin
                        update       <= 1'b1;
                        update_count <= 15'd0;
                        state        <= UPDATE;
                    end
                end

                UPDATE: begin
                    update_count <= update_count + 15'd1;
                    if (update_done) begin
                        state <= IDLE;
                    end else if (track_lost) begin
                        lost_flag <= 1'b1;
                        retrain   <= 1'b1;
                        state     <= IDLE;
                    end else if (timed_out) begin
                        timeout_flag <= 1'b1;
                        retrain      <= 1'b1;
                        state        <= IDLE;
                    end else if (supply_step || vddq_edge) begin
                        restart      <= 1'b1;
                        update_count <= 15'd0;
                    end
                end

                default: state <= IDLE;
            endcase

            if (zq_rerun_failed) zq_fail_flag <= 1'b1;
            if (flag_clear) begin
                lost_flag    <= 1'b0;
                zq_fail_flag <= 1'b0;
                timeout_flag <= 1'b0;
            end
        end
    end

endmodule
