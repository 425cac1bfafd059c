// APB register block
`timescale 1ns/1ps

module apb_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        zq_command,
    output logic        train_command,
    output logic        mission_enable,
    output logic        override_enable,
    output logic [3:0]  override_slip,
    output logic [6:0]  override_pu,
    output logic [6:0]  override_pd,
    output logic [7:0]  override_delay,
    output logic [55:0] override_vref,
    output logic        trim_load,
    output logic [5:0]  trim_value,
    output logic [7:0]  trim_ratio,
    output logic [1:0]  ctle_boost,
    output logic        update_request,
    output logic        track_enable,
    output logic        flag_clear,
    output logic [15:0] track_interval,
    output logic [7:0]  edge_window,
    output logic [7:0]  band_room,
    input  logic [5:0]  trim_code,
    input  logic [24:0] status,
    input  logic [6:0]  pu_code,
    input  logic [6:0]  pd_code,
    input  logic [7:0]  delay_code,
    input  logic [3:0]  read_slip,
    input  logic [55:0] vref_codes,
    input  logic [31:0] prbs_errors,
    input  logic [31:0] prbs_bits,
    input  logic [31:0] cycles
);

    localparam logic [7:0] CONTROL         = 8'h00;
    localparam logic [7:0] OVERRIDE_ZQ     = 8'h04;
    localparam logic [7:0] OVERRIDE_DELAY  = 8'h08;
    localparam logic [7:0] OVERRIDE_VREF_0 = 8'h0C;
    localparam logic [7:0] OVERRIDE_VREF_1 = 8'h10;
    localparam logic [7:0] STATUS          = 8'h14;
    localparam logic [7:0] CODES           = 8'h18;
    localparam logic [7:0] VREF_0          = 8'h1C;
    localparam logic [7:0] VREF_1          = 8'h20;
    localparam logic [7:0] PRBS_ERRORS     = 8'h24;
    localparam logic [7:0] PRBS_BITS       = 8'h28;
    localparam logic [7:0] CYCLES          = 8'h2C;
    localparam logic [7:0] TRIM            = 8'h30;
    localparam logic [7:0] BOOST           = 8'h34;
    localparam logic [7:0] TRACK           = 8'h40;
    localparam logic [7:0] INTERVAL        = 8'h44;
    localparam logic [7:0] WINDOW          = 8'h48;

    // Trim steps a delay step in 1/32, 1.63 ps against 1.14 ps at ss and about the same at tt and ff
    localparam logic [7:0] RATIO_RESET     = 8'd43;

    // Equaliser boost code set for the bench channel
    localparam logic [1:0] BOOST_DEFAULT   = 2'd2;

    // Update interval in units of 16384 word cycles, 3052 for 100 ms between updates
    localparam logic [15:0] INTERVAL_RESET = 16'd3052;

    // Edge window E and band room M in delay codes
    localparam logic [7:0] WINDOW_RESET    = 8'd4;
    localparam logic [7:0] ROOM_RESET      = 8'd34;

    // Four 7-bit codes a word, one a byte
    function automatic logic [31:0] spread(input logic [27:0] codes);
        return {1'b0, codes[27:21], 1'b0, codes[20:14], 1'b0, codes[13:7], 1'b0, codes[6:0]};
    endfunction
    function automatic logic [27:0] gather(input logic [31:0] word);
        return {word[30:24], word[22:16], word[14:8], word[6:0]};
    endfunction

    logic [31:0] override_vref_0, override_vref_1, vref_0, vref_1;
    logic        aligned;
    assign override_vref_0 = spread(override_vref[27:0]);
    assign override_vref_1 = spread(override_vref[55:28]);
    assign vref_0          = spread(vref_codes[27:0]);
    assign vref_1          = spread(vref_codes[55:28]);
    assign aligned         = (paddr[1:0] == 2'b00);

    logic known;
    always_comb begin
        case (paddr)
            CONTROL:         prdata = {24'd0, override_slip, override_enable, mission_enable, 2'b00};
            OVERRIDE_ZQ:     prdata = {17'd0, override_pd, 1'b0, override_pu};
            OVERRIDE_DELAY:  prdata = {24'd0, override_delay};
            OVERRIDE_VREF_0: prdata = override_vref_0;
            OVERRIDE_VREF_1: prdata = override_vref_1;
            STATUS:          prdata = {7'd0, status};
            CODES:           prdata = {4'd0, read_slip, delay_code, 1'b0, pd_code, 1'b0, pu_code};
            VREF_0:          prdata = vref_0;
            VREF_1:          prdata = vref_1;
            PRBS_ERRORS:     prdata = prbs_errors;
            PRBS_BITS:       prdata = prbs_bits;
            CYCLES:          prdata = cycles;
            TRIM:            prdata = {16'd0, trim_ratio, 2'b00, trim_code};
            BOOST:           prdata = {30'd0, ctle_boost};
            TRACK:           prdata = {30'd0, track_enable, 1'b0};
            INTERVAL:        prdata = {16'd0, track_interval};
            WINDOW:          prdata = {16'd0, band_room, edge_window};
            default:         prdata = 32'd0;
        endcase
        known = (paddr <= BOOST || (paddr >= TRACK && paddr <= WINDOW)) && aligned;
    end

    assign pready  = 1'b1;
    assign pslverr = psel && penable && !known;

    // Writes land in the access phase, the start, update and clear bits are one-cycle commands
    logic write;
    assign write      = psel && penable && pwrite;
    assign trim_load  = write && paddr == TRIM;
    assign trim_value = pwdata[5:0];
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            zq_command      <= 1'b0;
            train_command   <= 1'b0;
            mission_enable  <= 1'b1;
            override_enable <= 1'b0;
            override_slip   <= 4'd0;
            override_pu     <= 7'd64;
            override_pd     <= 7'd64;
            override_delay  <= 8'd0;
            override_vref   <= {8{7'd64}};
            trim_ratio      <= RATIO_RESET;
            ctle_boost      <= BOOST_DEFAULT;
            update_request  <= 1'b0;
            track_enable    <= 1'b1;
            flag_clear      <= 1'b0;
            track_interval  <= INTERVAL_RESET;
            edge_window     <= WINDOW_RESET;
            band_room       <= ROOM_RESET;
        end else begin
            zq_command    <= write && paddr == CONTROL && pwdata[0];
            train_command <= write && paddr == CONTROL && pwdata[1];
            update_request <= write && paddr == TRACK && pwdata[0];
            flag_clear     <= write && paddr == TRACK && pwdata[2];
            if (write) begin
                case (paddr)
                    CONTROL: begin
                        mission_enable  <= pwdata[2];
                        override_enable <= pwdata[3];
                        override_slip   <= pwdata[7:4];
                    end
                    OVERRIDE_ZQ: begin
                        override_pu <= pwdata[6:0];
                        override_pd <= pwdata[14:8];
                    end
                    OVERRIDE_DELAY:  override_delay        <= pwdata[7:0];
                    OVERRIDE_VREF_0: override_vref[27:0]  <= gather(pwdata);
                    OVERRIDE_VREF_1: override_vref[55:28] <= gather(pwdata);
                    TRIM:            trim_ratio            <= pwdata[15:8];
                    BOOST:           ctle_boost            <= pwdata[1:0];
                    TRACK:           track_enable          <= pwdata[1];
                    INTERVAL:        track_interval        <= pwdata[15:0];
                    WINDOW: begin
                        edge_window <= pwdata[7:0];
                        band_room   <= pwdata[15:8];
                    end
                    default: ;
                endcase
            end
        end
    end

endmodule
