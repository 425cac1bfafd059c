// PRBS7 word generator
`timescale 1ns/1ps

module prbs7_gen (
    input  logic        clk,
    input  logic        rst,
    input  logic        en,
    input  logic [6:0]  seed,
    output logic        valid,
    output logic [15:0] word
);

    // Bit 0 of the state is the newest bit, so b[n] = state[5] ^ state[6]
    logic [6:0] state;

    // Step the register sixteen bits, bit 0 first
    function automatic logic [22:0] step16(input logic [6:0] start);
        logic [6:0]  run;
        logic [15:0] bits;
        run = start;
        for (int k = 0; k < 16; k++) begin
            bits[k] = run[6] ^ run[5];
            run = {run[5:0], bits[k]};
        end
        return {run, bits};
    endfunction

    logic [6:0]  next_state;
    logic [15:0] next_word;
    assign {next_state, next_word} = step16(state);

    // A zero seed would lock the register, so it loads all ones instead
    always_ff @(posedge clk) begin
        if (rst) begin
            state <= (seed == 7'd0) ? 7'h7f : seed;
            valid <= 1'b0;
            word  <= 16'd0;
        end else begin
            valid <= en;
            if (en) begin
                state <= next_state;
                word  <= next_word;
            end
        end
    end

endmodule
