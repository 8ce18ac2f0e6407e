// ============================================================================
// prbs7_generator.sv    PRBS7 PAM4 symbols for the bench
// ============================================================================

module prbs7_generator (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] symbols         // binary levels in the order of d
);

    logic [6:0]  state;                 // state[0] oldest bit
    logic [22:0] sequence_bits;
    logic [15:0] next_symbols;

    // sixteen steps of x^7 + x^6 + 1
    function automatic logic [22:0] extend(input logic [6:0] seed);
        logic [22:0] bits;
        bits[6:0] = seed;
        for (int n = 7; n < 23; n++)
            bits[n] = bits[n-6] ^ bits[n-7];
        return bits;
    endfunction

    assign sequence_bits = extend(state);

    // bit pairs msb first, Gray to binary
    always_comb
        for (int j = 0; j < 8; j++)
            next_symbols[2*j +: 2] = {sequence_bits[7 + 2*j],
                                      sequence_bits[7 + 2*j] ^ sequence_bits[8 + 2*j]};

    // a zero state can only come from a clock glitch, and it would stick
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state   <= 7'h7f;
            symbols <= '0;
        end else begin
            state   <= state == '0 ? 7'h7f : sequence_bits[22:16];
            symbols <= next_symbols;
        end

endmodule
