// ZQ calibration loop
`timescale 1ns/1ps

module zq_loop #(
    parameter int SETTLE_CYCLES = 8,
    parameter int VOTES         = 5,
    parameter int QUIET_CYCLES  = 500,
    parameter int PAUSE_TIMEOUT = 10000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic       vddq_changing,
    input  logic       bus_idle,
    input  logic       zq_up,
    output logic       zq_clk,
    output logic       zq_mode,
    output logic [6:0] replica_pd_code,
    output logic [6:0] replica_pu_code,
    output logic [6:0] pu_code,
    output logic [6:0] pd_code,
    output logic       busy,
    output logic       paused,
    output logic       done,
    output logic       fail,
    output logic       no_crossing,
    output logic       confirm_miss,
    output logic       pause_timeout
);

    typedef enum logic [2:0] {IDLE, SETTLE, FIRE, RELEASE, TAKE, DECIDE, PAUSE} state_t;
    state_t state;

    // Steps 0 to 6 are the search bits, 7 and 8 the two confirmations
    logic [3:0]  step;
    logic [6:0]  result;
    logic [6:0]  trial;
    logic [6:0]  pd_found;
    logic [15:0] count;
    logic [3:0]  votes;
    logic [3:0]  ups;
    logic [15:0] pause_count;
    logic [15:0] quiet_count;
    logic        pending;
    logic [6:0]  pending_pu;
    logic [6:0]  pending_pd;

    // Synchronise the supply warning
    logic [1:0] vddq_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) vddq_sync <= 2'b00;
        else        vddq_sync <= {vddq_sync[0], vddq_changing};
    end
    logic vddq_moving;
    assign vddq_moving = vddq_sync[1];

    // A larger code is a stronger leg in both modes. The pd node falls and the pu node
    // rises as the code grows, so up means too weak in pd mode and strong enough in pu mode.
    logic majority_up;
    logic strong_enough;
    assign majority_up = ups > (VOTES / 2);
    assign strong_enough      = zq_mode ? majority_up : !majority_up;

    // Result of the search step that is being decided
    logic [6:0] step_bit;
    logic [6:0] searched;
    assign step_bit = 7'd64 >> step[2:0];
    assign searched = strong_enough ? result : (result | step_bit);

    assign replica_pd_code = zq_mode ? pd_found : trial;
    assign replica_pu_code = zq_mode ? trial : 7'd64;
    assign busy   = (state != IDLE);
    assign paused = (state == PAUSE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            step          <= 4'd0;
            result        <= 7'd0;
            trial         <= 7'd64;
            pd_found      <= 7'd64;
            zq_mode       <= 1'b0;
            zq_clk        <= 1'b0;
            count         <= 16'd0;
            votes         <= 4'd0;
            ups           <= 4'd0;
            pause_count   <= 16'd0;
            quiet_count   <= 16'd0;
            done          <= 1'b0;
            fail          <= 1'b0;
            no_crossing   <= 1'b0;
            confirm_miss  <= 1'b0;
            pause_timeout <= 1'b0;
            pending       <= 1'b0;
            pending_pu    <= 7'd64;
            pending_pd    <= 7'd64;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;

            if (abort) begin
                state  <= IDLE;
                zq_clk <= 1'b0;
            end else if (state != IDLE && state != PAUSE && vddq_moving) begin
                // Drop the search at once, its decisions belong to the old VDDQ
                state       <= PAUSE;
                zq_clk      <= 1'b0;
                quiet_count <= 16'd0;
            end else begin
                case (state)
                    // A new command clears the flags of the last calibration
                    IDLE: begin
                        if (start) begin
                            no_crossing   <= 1'b0;
                            confirm_miss  <= 1'b0;
                            pause_timeout <= 1'b0;
                            pause_count   <= 16'd0;
                            zq_mode       <= 1'b0;
                            step          <= 4'd0;
                            result        <= 7'd0;
                            trial         <= 7'd64;
                            count         <= 16'd0;
                            state         <= SETTLE;
                        end
                    end

                    SETTLE: begin
                        count <= count + 16'd1;
                        if (count >= SETTLE_CYCLES - 1) begin
                            votes <= 4'd0;
                            ups   <= 4'd0;
                            state <= FIRE;
                        end
                    end

                    FIRE: begin
                        zq_clk <= 1'b1;
                        state  <= RELEASE;
                    end

                    RELEASE: begin
                        zq_clk <= 1'b0;
                        state  <= TAKE;
                    end

                    // The comparator latches up on the rising zq_clk and holds it, so it is
                    // stable here, two cycles after the edge
                    TAKE: begin
                        ups   <= ups + {3'd0, zq_up};
                        votes <= votes + 4'd1;
                        if (votes == VOTES - 1) state <= DECIDE;
                        else                    state <= FIRE;
                    end

                    DECIDE: begin
                        count <= 16'd0;
                        state <= SETTLE;
                        if (step < 4'd6) begin
                            // Next search bit
                            result <= searched;
                            trial  <= searched | (step_bit >> 1);
                            step   <= step + 4'd1;
                        end else if (step == 4'd6) begin
                            // Last weak code found, confirm one below it
                            result <= searched;
                            if (searched == 7'd0 || searched >= 7'd126) begin
                                no_crossing <= 1'b1;
                                zq_mode     <= 1'b0;
                                step        <= 4'd0;
                                result      <= 7'd0;
                                trial       <= 7'd64;
                            end else begin
                                trial <= searched - 7'd1;
                                step  <= 4'd7;
                            end
                        end else if (step == 4'd7 && !strong_enough) begin
                            trial <= result + 7'd2;
                            step  <= 4'd8;
                        end else if (step == 4'd8 && strong_enough) begin
                            if (!zq_mode) begin
                                // Pull-down done, search the pull-up against it
                                pd_found <= result;
                                zq_mode  <= 1'b1;
                                step     <= 4'd0;
                                result   <= 7'd0;
                                trial    <= 7'd64;
                            end else begin
                                pending_pd <= pd_found;
                                pending_pu <= result;
                                pending    <= 1'b1;
                                done       <= 1'b1;
                                zq_mode    <= 1'b0;
                                state      <= IDLE;
                            end
                        end else begin
                            // Crossing not confirmed, restart the whole calibration
                            confirm_miss <= 1'b1;
                            zq_mode      <= 1'b0;
                            step         <= 4'd0;
                            result       <= 7'd0;
                            trial        <= 7'd64;
                        end
                    end

                    // The pause time-out counts every paused cycle of the command, because
                    // the bring-up restarts its ZQ time-out after each pause and a VDDQ that
                    // keeps changing would otherwise hold the calibration for ever
                    PAUSE: begin
                        pause_count <= pause_count + 16'd1;
                        quiet_count <= vddq_moving ? 16'd0 : quiet_count + 16'd1;
                        if (pause_count >= PAUSE_TIMEOUT - 1) begin
                            pause_timeout <= 1'b1;
                            fail          <= 1'b1;
                            state         <= IDLE;
                        end else if (quiet_count >= QUIET_CYCLES - 1) begin
                            zq_mode <= 1'b0;
                            step    <= 4'd0;
                            result  <= 7'd0;
                            trial   <= 7'd64;
                            count   <= 16'd0;
                            state   <= SETTLE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end

            // Apply a new pair only between bursts
            if (pending && bus_idle) pending <= 1'b0;
        end
    end

    // Driver and termination codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pu_code <= 7'd64;
            pd_code <= 7'd64;
        end else if (pending && bus_idle) begin
            pu_code <= pending_pu;
            pd_code <= pending_pd;
        end
    end

endmodule
