// ============================================================================
// count_crossing.sv    checker and null counts to the control domain
// ============================================================================

module count_crossing (
    // data domain
    input  logic        data_clk,
    input  logic        data_rst_n,
    input  logic [4:0]  error_inc,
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
    output logic [15:0] ones,           // saturating
    output logic [15:0] cycles          // saturating
);

    // ------------------------------------------------------------------------
    // Data side: accumulate, snapshot on each request toggle
    // ------------------------------------------------------------------------

    logic       request, request_data, acknowledge, acknowledge_control;
    logic [1:0] ones_inc;
    logic [7:0] acc_errors, acc_cycles;
    logic [8:0] acc_ones;
    logic       acc_unlock;
    logic [7:0] sum_errors, sum_cycles;
    logic [8:0] sum_ones;
    logic [7:0] out_errors, out_cycles;
    logic [8:0] out_ones;
    logic       out_unlock;

    sync_bit request_sync (.clk(data_clk), .rst_n(data_rst_n), .in(request), .out(request_data));

    // decisions of the observed slicer, two symbols of its phase a cycle
    assign ones_inc = 2'(levels[2*phase] ^ parity) + 2'(levels[2*phase + 8] ^ parity);

    always_comb begin
        sum_errors = 9'(acc_errors) + 9'(error_inc) > 9'd255 ? 8'hff : acc_errors + 8'(error_inc);
        sum_cycles = acc_cycles == 8'hff ? 8'hff : acc_cycles + 8'd1;
        sum_ones   = acc_ones >= 9'h1fd ? 9'h1ff : acc_ones + 9'(ones_inc);
    end

    always_ff @(posedge data_clk or negedge data_rst_n)
        if (!data_rst_n) begin
            acknowledge <= 1'b0;
            acc_errors  <= '0;
            acc_cycles  <= '0;
            acc_ones    <= '0;
            acc_unlock  <= 1'b0;
            out_errors  <= '0;
            out_cycles  <= '0;
            out_ones    <= '0;
            out_unlock  <= 1'b0;
        end else if (request_data != acknowledge) begin
            acknowledge <= request_data;
            out_errors  <= sum_errors;
            out_cycles  <= sum_cycles;
            out_ones    <= sum_ones;
            out_unlock  <= acc_unlock | unlocked;
            acc_errors  <= '0;
            acc_cycles  <= '0;
            acc_ones    <= '0;
            acc_unlock  <= 1'b0;
        end else begin
            acc_errors  <= sum_errors;
            acc_cycles  <= sum_cycles;
            acc_ones    <= sum_ones;
            acc_unlock  <= acc_unlock | unlocked;
        end

    // ------------------------------------------------------------------------
    // Control side: take each snapshot once the acknowledge arrives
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
                errors      <= 9'(errors) + 9'(out_errors) > 9'd255 ? 8'hff : errors + out_errors;
                unlock_seen <= unlock_seen | out_unlock;
                ones        <= 17'(ones) + 17'(out_ones) > 17'hffff ? 16'hffff : ones + 16'(out_ones);
                cycles      <= 17'(cycles) + 17'(out_cycles) > 17'hffff ? 16'hffff : cycles + 16'(out_cycles);
            end
        end

endmodule
