// ============================================================================
// sync_bit.sv    two-flop synchroniser for one level
// ============================================================================

module sync_bit #(
    parameter bit RESET_VALUE = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic in,
    output logic out
);

    logic meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {out, meta} <= {2{RESET_VALUE}};
        else        {out, meta} <= {meta, in};

endmodule
