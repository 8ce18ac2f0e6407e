// ============================================================================
// data_capture.sv    capture, Gray low bit and last 1:2
// ============================================================================

module data_capture (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] d,
    output logic [15:0] levels,         // binary levels as captured
    output logic [15:0] gray,
    output logic [31:0] word,
    output logic        word_valid
);

    logic [15:0] older;
    logic        second;

    // rising-edge capture, d is launched on the falling edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) levels <= '0;
        else        levels <= d;

    // {b1, b0} to {b1, b1 ^ b0}
    always_comb
        for (int j = 0; j < 8; j++)
            gray[2*j +: 2] = {levels[2*j+1], levels[2*j+1] ^ levels[2*j]};

    // last 1:2, oldest symbol in word[1:0]
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            older      <= '0;
            second     <= 1'b0;
            word       <= '0;
            word_valid <= 1'b0;
        end else begin
            second     <= !second;
            word_valid <= second;
            if (second) word  <= {gray, older};
            else         older <= gray;
        end

endmodule
