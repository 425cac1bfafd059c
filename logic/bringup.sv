// Bring-up sequencer
`timescale 1ns/1ps

module bringup #(
    parameter int RESET_CYCLES   = 16,
    parameter int SUPPLY_TIMEOUT = 25000,
    parameter int ZQ_TIMEOUT     = 2500,
    parameter int TRAIN_TIMEOUT  = 50000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        supply_good,
    input  logic        zq_command,
    input  logic        train_command,
    input  logic        zq_done,
    input  logic        zq_fail,
    input  logic        zq_paused,
    input  logic        train_done,
    input  logic        train_fail,
    input  logic        zq_tick,
    output logic        zq_start,
    output logic        zq_abort,
    output logic        train_start,
    output logic        train_abort,
    output logic [2:0]  state_code,
    output logic        mission,
    output logic        zq_ok,
    output logic        train_ok,
    output logic        supply_timeout,
    output logic        zq_timeout,
    output logic        train_timeout,
    output logic        zq_rerun,
    output logic        zq_rerun_failed,
    output logic [31:0] cycles
);

    typedef enum logic [2:0] {RESET, SUPPLY, ZQ, TRAIN, MISSION, HALT} state_t;
    state_t state;

    logic [31:0] timer;
    logic        full_run;
    logic        zq_restart;
    logic        counting;

    assign state_code = state;
    assign mission    = (state == MISSION);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= RESET;
            timer          <= 32'd0;
            full_run       <= 1'b1;
            zq_restart     <= 1'b0;
            zq_start       <= 1'b0;
            zq_abort       <= 1'b0;
            train_start    <= 1'b0;
            train_abort    <= 1'b0;
            zq_ok          <= 1'b0;
            train_ok       <= 1'b0;
            supply_timeout <= 1'b0;
            zq_timeout     <= 1'b0;
            train_timeout  <= 1'b0;
            zq_rerun       <= 1'b0;
            zq_rerun_failed <= 1'b0;
        end else begin
            zq_start        <= 1'b0;
            zq_abort        <= 1'b0;
            train_start     <= 1'b0;
            train_abort     <= 1'b0;
            zq_rerun_failed <= 1'b0;
            timer           <= timer + 32'd1;

            case (state)
                RESET: begin
                    if (timer >= RESET_CYCLES - 1) begin
                        timer <= 32'd0;
                        state <= SUPPLY;
                    end
                end

                SUPPLY: begin
                    if (supply_good) begin
                        timer    <= 32'd0;
                        zq_start <= 1'b1;
                        zq_ok    <= 1'b0;
                        full_run <= 1'b1;
                        state    <= ZQ;
                    end else if (timer >= SUPPLY_TIMEOUT - 1) begin
                        supply_timeout <= 1'b1;
                        state          <= HALT;
                    end
                end

                // The loop restarts the whole calibration after a pause, so the ZQ
                // time-out is held at zero while it waits and restarts with it. A ZQ
                // command that stopped a timer rerun starts the loop again here.
                ZQ: begin
                    if (zq_restart) begin
                        zq_start   <= 1'b1;
                        zq_restart <= 1'b0;
                        timer      <= 32'd0;
                    end else if (zq_done) begin
                        zq_ok <= 1'b1;
                        timer <= 32'd0;
                        if (full_run) begin
                            train_start <= 1'b1;
                            train_ok    <= 1'b0;
                            state       <= TRAIN;
                        end else begin
                            state <= MISSION;
                        end
                    end else if (zq_fail) begin
                        state <= HALT;
                    end else if (zq_paused) begin
                        timer <= 32'd0;
                    end else if (timer >= ZQ_TIMEOUT - 1) begin
                        zq_timeout <= 1'b1;
                        zq_abort   <= 1'b1;
                        state      <= HALT;
                    end
                end

                TRAIN: begin
                    if (train_done) begin
                        train_ok <= 1'b1;
                        state    <= MISSION;
                    end else if (train_fail) begin
                        state <= HALT;
                    end else if (timer >= TRAIN_TIMEOUT - 1) begin
                        train_timeout <= 1'b1;
                        train_abort   <= 1'b1;
                        state         <= HALT;
                    end
                end

                // Commands from the registers rerun a step, ZQ alone keeps the training
                MISSION, HALT: begin
                    timer <= 32'd0;
                    if (zq_command) begin
                        zq_start   <= !zq_rerun;
                        zq_abort   <= zq_rerun;
                        zq_restart <= zq_rerun;
                        zq_ok      <= 1'b0;
                        zq_timeout <= 1'b0;
                        zq_rerun   <= 1'b0;
                        full_run   <= (state == HALT);
                        state      <= ZQ;
                    end else if (train_command) begin
                        zq_abort    <= zq_rerun;
                        zq_rerun    <= 1'b0;
                        train_start <= 1'b1;
                        train_ok    <= 1'b0;
                        state       <= TRAIN;
                    end else if (zq_rerun) begin
                        // Rerun on the timer in mission, a failure keeps the last pair and mission
                        timer <= timer + 32'd1;
                        if (zq_done) begin
                            zq_rerun <= 1'b0;
                        end else if (zq_fail) begin
                            zq_rerun        <= 1'b0;
                            zq_rerun_failed <= 1'b1;
                        end else if (zq_paused) begin
                            timer <= 32'd0;
                        end else if (timer >= ZQ_TIMEOUT - 1) begin
                            zq_abort        <= 1'b1;
                            zq_rerun        <= 1'b0;
                            zq_rerun_failed <= 1'b1;
                        end
                    end else if (zq_tick && state == MISSION) begin
                        zq_start <= 1'b1;
                        zq_rerun <= 1'b1;
                    end
                end

                default: state <= HALT;
            endcase
        end
    end

    // Count word-clock cycles from reset release to the first mission
    logic reached;
    assign counting = !reached && (state != MISSION) && (state != HALT);
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycles  <= 32'd0;
            reached <= 1'b0;
        end else begin
            if (counting)           cycles  <= cycles + 32'd1;
            if (state == MISSION)   reached <= 1'b1;
        end
    end

endmodule
