// ============================================================================
// reset_sync.sv    asynchronous assert, synchronous release
// ============================================================================

module reset_sync (
    input  logic clk,
    input  logic arst_n,
    output logic rst_n
);

    logic meta;

    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) {rst_n, meta} <= 2'b00;
        else         {rst_n, meta} <= {meta, 1'b1};

endmodule
