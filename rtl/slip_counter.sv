// ============================================================================
// slip_counter.sv    slip dwell and restart count
// ============================================================================

module slip_counter #(
    parameter int DWELL = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       slip,            // synchronised
    input  logic       loop_running,
    output logic       restart,
    output logic [7:0] slips
);

    logic [$clog2(DWELL)-1:0] held;

    assign restart = loop_running && slip && held == $bits(held)'(DWELL - 1);

    // consecutive cycles of the flag
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                     held <= '0;
        else if (!loop_running || !slip || restart) held <= '0;
        else                            held <= held + 1'b1;

    // restarts, saturating
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                     slips <= '0;
        else if (restart && slips != 8'hff) slips <= slips + 1'b1;

endmodule
