// Read training model for the tracking testbench
`timescale 1ns/1ps

module rd_train (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,
    input  logic         abort,
    output logic         trn_req,
    output logic         trn_burst,
    input  logic         trn_valid,
    input  logic [127:0] trn_data,
    output logic [55:0]  vref_codes,
    output logic [7:0]   delay_code,
    input  logic         trim_load,
    input  logic [5:0]   trim_value,
    input  logic [7:0]   trim_ratio,
    output logic [5:0]   trim_code,
    output logic         trim_limit,
    output logic [3:0]   slip,
    output logic         slip_found,
    output logic         busy,
    output logic         done,
    output logic         fail,
    output logic         no_eye,
    input  logic         update,
    input  logic         restart,
    input  logic [7:0]   edge_window,
    input  logic [7:0]   band_room,
    output logic         trained,
    output logic         tracking,
    output logic         update_done,
    output logic         track_lost,
    output logic         band_step
);

    // Set by the testbench: cycles of a training and an update (0 ends it in the cycle after the
    // request, as the stand-in in rd_train does), a read every read_every cycles of an update
    // but the last 30, and the outcome of the next update
    int train_cycles = 20;
    int update_cycles = 0;
    int read_every = 0;
    bit lose_next = 1'b0;
    bit hang_next = 1'b0;
    int updates = 0;
    int restarts = 0;

    typedef enum logic [1:0] {IDLE, TRAIN, TRACK} state_t;
    state_t state;
    int     count;
    bit     hang;

    assign busy       = (state != IDLE);
    assign tracking   = (state == TRACK);
    assign vref_codes = {8{7'd64}};
    assign trim_code  = 6'd0;
    assign trim_limit = 1'b0;
    assign slip       = 4'd0;
    assign slip_found = trained;
    assign no_eye     = 1'b0;
    assign trn_burst  = 1'b0;
    assign band_step  = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            count       <= 0;
            hang        <= 1'b0;
            trained     <= 1'b0;
            delay_code  <= 8'd100;
            done        <= 1'b0;
            fail        <= 1'b0;
            update_done <= 1'b0;
            track_lost  <= 1'b0;
            trn_req     <= 1'b0;
        end else begin
            done        <= 1'b0;
            fail        <= 1'b0;
            update_done <= 1'b0;
            track_lost  <= 1'b0;
            trn_req     <= 1'b0;
            count       <= count + 1;

            if (abort) begin
                state <= IDLE;
            end else if (start) begin
                trained <= 1'b0;
                count   <= 1;
                state   <= TRAIN;
            end else begin
                case (state)
                    IDLE: begin
                        if (update && trained) begin
                            updates <= updates + 1;
                            if (update_cycles == 0 && !hang_next && !lose_next) begin
                                delay_code  <= delay_code + 8'd1;
                                update_done <= 1'b1;
                            end else begin
                                hang      <= hang_next;
                                hang_next <= 1'b0;
                                count     <= 1;
                                state     <= TRACK;
                            end
                        end
                    end

                    TRAIN: begin
                        if (count >= train_cycles) begin
                            trained <= 1'b1;
                            done    <= 1'b1;
                            state   <= IDLE;
                        end
                    end

                    // Read as an update does, and move the delay by one code at its end
                    TRACK: begin
                        if (read_every > 0 && count % read_every == 0 && count + 30 < update_cycles)
                            trn_req <= 1'b1;
                        if (restart) begin
                            restarts <= restarts + 1;
                            count    <= 1;
                        end else if (count >= update_cycles && !hang) begin
                            if (lose_next) begin
                                lose_next  <= 1'b0;
                                track_lost <= 1'b1;
                            end else begin
                                delay_code  <= delay_code + 8'd1;
                                update_done <= 1'b1;
                            end
                            state <= IDLE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
