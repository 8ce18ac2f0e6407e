// ============================================================================
// prbs7_checker.sv    self-seeding PRBS7 checker with lock
// ============================================================================

module prbs7_checker #(
    parameter int LOCK_CYCLES = 4,      // clean cycles of 16 bits before lock
    parameter int LOSS_WINDOW = 8,      // cycles
    parameter int LOSS_CYCLES = 6       // errored cycles in a window that drop lock
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] gray,           // symbol j in [2j+1:2j], msb first
    output logic        locked,
    output logic        error           // two cycles before had an error, in lock
);

    logic [6:0]  received;              // last seven bits, [0] oldest
    logic [6:0]  reference;
    logic [22:0] rx_bits, ref_bits;
    logic [6:0]  predicted;             // state after this cycle, from the received state
    logic [15:0] rx_mismatch, ref_mismatch, long_zero;
    logic        clean;                 // the cycle before followed the recurrence
    logic [15:0] ref_mismatch_q, long_zero_q;
    logic        locked_q;

    logic [$clog2(LOCK_CYCLES+1)-1:0] clean_cycles;
    logic [$clog2(LOSS_WINDOW)-1:0]   window_cycles;
    logic [$clog2(LOSS_WINDOW+1)-1:0] window_errors;

    // ------------------------------------------------------------------------
    // Sixteen bits a cycle
    // ------------------------------------------------------------------------

    function automatic logic [22:0] extend(input logic [6:0] seed);
        logic [22:0] bits;
        bits[6:0] = seed;
        for (int n = 7; n < 23; n++)
            bits[n] = bits[n-6] ^ bits[n-7];
        return bits;
    endfunction

    function automatic logic [6:0] advance(input logic [6:0] seed);
        logic [6:0] state;
        state = seed;
        for (int n = 0; n < 16; n++)
            state = {state[1] ^ state[0], state[6:1]};
        return state;
    endfunction

    // received stream, msb of each pair first
    assign rx_bits   = {gray[14], gray[15], gray[12], gray[13], gray[10], gray[11], gray[8], gray[9],
                        gray[6],  gray[7],  gray[4],  gray[5],  gray[2],  gray[3],  gray[0], gray[1],
                        received};
    assign ref_bits  = extend(reference);
    assign predicted = advance(received);

    // PRBS7 has no run of more than six zeros
    always_comb
        for (int k = 0; k < 16; k++) begin
            rx_mismatch[k]  = rx_bits[7+k] != (rx_bits[k+1] ^ rx_bits[k]);
            ref_mismatch[k] = rx_bits[7+k] != ref_bits[7+k];
            long_zero[k]    = rx_bits[k+1 +: 7] == '0;
        end

    // ------------------------------------------------------------------------
    // Seeding, lock and loss of lock
    // ------------------------------------------------------------------------

    // Lock is taken one cycle after the clean run, so the reference is
    // seeded with the prediction from the last clean state.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            received       <= '0;
            reference      <= '0;
            clean          <= 1'b0;
            ref_mismatch_q <= '0;
            long_zero_q    <= '0;
            locked_q       <= 1'b0;
            error          <= 1'b0;
            locked         <= 1'b0;
            clean_cycles   <= '0;
            window_cycles  <= '0;
            window_errors  <= '0;
        end else begin
            received <= rx_bits[22:16];
            clean    <= rx_mismatch == '0 && long_zero == '0;

            // The error term takes a cycle more, because the compare and its
            // reduction missed setup at the slow corner in one.
            ref_mismatch_q <= ref_mismatch;
            long_zero_q    <= long_zero;
            locked_q       <= locked;
            error          <= locked_q && (ref_mismatch_q != '0 || long_zero_q != '0);

            if (!locked) begin
                clean_cycles <= clean ? clean_cycles + 1'b1 : '0;
                if (clean && clean_cycles == $bits(clean_cycles)'(LOCK_CYCLES - 1)) begin
                    locked        <= 1'b1;
                    reference     <= predicted;
                    window_cycles <= '0;
                    window_errors <= '0;
                end
            end else begin
                reference <= ref_bits[22:16];
                if (window_cycles == $bits(window_cycles)'(LOSS_WINDOW - 1)) begin
                    window_cycles <= '0;
                    window_errors <= '0;
                    if (window_errors + error >= $bits(window_errors)'(LOSS_CYCLES)) begin
                        locked       <= 1'b0;
                        clean_cycles <= '0;
                    end
                end else begin
                    window_cycles <= window_cycles + 1'b1;
                    window_errors <= window_errors + error;
                end
            end
        end

endmodule
