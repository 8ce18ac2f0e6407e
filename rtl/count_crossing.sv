// ============================================================================
// count_crossing.sv    checker and null counts to the control domain
// ============================================================================

module count_crossing (
    // data domain
    input  logic        data_clk,
    input  logic        data_rst_n,
    input  logic        error,
    input  logic        unlocked,
    input  logic [15:0] levels,
    input  logic [1:0]  phase,          // static during a count
    input  logic        parity,

    // control domain
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    output logic [7:0]  errors,         // saturating
    output logic        unlock_seen,
    output logic [9:0]  ones,           // stop at 512 or more
    output logic [9:0]  cycles
);

    // ------------------------------------------------------------------------
    // Data side: short counts between two request toggles
    // ------------------------------------------------------------------------

    // A transfer takes about ten clk250 cycles, so five bits never fill.
    logic       request, request_data, acknowledge, acknowledge_control;
    logic [1:0] ones_inc;
    logic [4:0] acc_errors, acc_cycles, next_errors, next_cycles;
    logic [5:0] acc_ones, next_ones;
    logic       acc_unlock;
    logic [4:0] out_errors, out_cycles;
    logic [5:0] out_ones;
    logic       out_unlock;

    sync_bit request_sync (.clk(data_clk), .rst_n(data_rst_n), .in(request), .out(request_data));

    always_comb begin
        next_errors = acc_errors == '1 ? acc_errors : acc_errors + 5'(error);
        next_cycles = acc_cycles == '1 ? acc_cycles : acc_cycles + 5'd1;
        next_ones   = acc_ones >= 6'd62 ? 6'd63 : acc_ones + 6'(ones_inc);
    end

    always_ff @(posedge data_clk or negedge data_rst_n)
        if (!data_rst_n) begin
            ones_inc    <= '0;
            acknowledge <= 1'b0;
            acc_errors  <= '0;
            acc_cycles  <= '0;
            acc_ones    <= '0;
            acc_unlock  <= 1'b0;
            out_errors  <= '0;
            out_cycles  <= '0;
            out_ones    <= '0;
            out_unlock  <= 1'b0;
        end else begin
            // decisions of the observed slicer, two symbols of its phase a cycle
            ones_inc <= 2'(levels[2*phase] ^ parity) + 2'(levels[2*phase + 8] ^ parity);

            if (request_data != acknowledge) begin
                acknowledge <= request_data;
                out_errors  <= next_errors;
                out_cycles  <= next_cycles;
                out_ones    <= next_ones;
                out_unlock  <= acc_unlock | unlocked;
                acc_errors  <= '0;
                acc_cycles  <= '0;
                acc_ones    <= '0;
                acc_unlock  <= 1'b0;
            end else begin
                acc_errors  <= next_errors;
                acc_cycles  <= next_cycles;
                acc_ones    <= next_ones;
                acc_unlock  <= acc_unlock | unlocked;
            end
        end

    // ------------------------------------------------------------------------
    // Control side: take each count once the acknowledge arrives
    // ------------------------------------------------------------------------

    logic discard;

    sync_bit acknowledge_sync (.clk(clk), .rst_n(rst_n), .in(acknowledge), .out(acknowledge_control));

    // A clear drops the transfer in flight, which began before it.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            request     <= 1'b0;
            discard     <= 1'b1;
            errors      <= '0;
            unlock_seen <= 1'b0;
            ones        <= '0;
            cycles      <= '0;
        end else if (clear) begin
            if (acknowledge_control == request) request <= !request;
            discard     <= 1'b1;
            errors      <= '0;
            unlock_seen <= 1'b0;
            ones        <= '0;
            cycles      <= '0;
        end else if (acknowledge_control == request) begin
            request <= !request;
            discard <= 1'b0;
            if (!discard) begin
                errors      <= 9'(errors) + 9'(out_errors) > 9'd255 ? 8'hff : errors + 8'(out_errors);
                unlock_seen <= unlock_seen | out_unlock;
                if (!ones[9])   ones   <= ones + 10'(out_ones);
                if (!cycles[9]) cycles <= cycles + 10'(out_cycles);
            end
        end

endmodule
