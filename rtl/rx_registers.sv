// ============================================================================
// rx_registers.sv    control and status registers
// ============================================================================

module rx_registers #(
    parameter logic [7:0] SETTLE_RESET = 8'd16
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       reg_write,
    input  logic [3:0] reg_address,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    input  logic       trained,
    input  logic       cal_failed,
    input  logic       busy,
    input  logic       locked,
    input  logic       wake_done,
    input  logic [7:0] cause,
    input  logic [7:0] slips,
    input  logic [2:0] ctle_code,
    input  logic [7:0] margin,
    input  logic [7:0] errors,

    output logic       rate,
    output logic       idle,
    output logic [7:0] settle,
    output logic       train_start,
    output logic       errors_clear
);

    // ------------------------------------------------------------------------
    // Addresses
    // ------------------------------------------------------------------------

    localparam logic [3:0] CONTROL = 4'd0;
    localparam logic [3:0] STATUS  = 4'd1;
    localparam logic [3:0] CAUSE   = 4'd2;
    localparam logic [3:0] SLIPS   = 4'd3;
    localparam logic [3:0] CODE    = 4'd4;
    localparam logic [3:0] MARGIN  = 4'd5;
    localparam logic [3:0] ERRORS  = 4'd6;
    localparam logic [3:0] SETTLE  = 4'd7;

    logic control_write;
    logic keeps_idle;
    logic rate_refused;

    assign control_write = reg_write && reg_address == CONTROL;
    assign keeps_idle    = idle && reg_wdata[1];
    assign train_start   = control_write && reg_wdata[2] && !reg_wdata[1];
    assign errors_clear  = reg_write && reg_address == ERRORS;

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rate         <= 1'b1;
            idle         <= 1'b0;
            rate_refused <= 1'b0;
            settle       <= SETTLE_RESET;
        end else if (reg_write) begin
            if (reg_address == CONTROL) begin
                idle <= reg_wdata[1];
                if (keeps_idle)
                    rate <= reg_wdata[0];

                // a rate change is taken only in idle, the refusal clears on the next write in idle
                if (reg_wdata[0] != rate && !keeps_idle)
                    rate_refused <= 1'b1;
                else if (idle)
                    rate_refused <= 1'b0;
            end
            if (reg_address == SETTLE)
                settle <= reg_wdata;
        end

    // ------------------------------------------------------------------------
    // Reads
    // ------------------------------------------------------------------------

    always_comb
        case (reg_address)
            CONTROL: reg_rdata = {6'b0, idle, rate};
            STATUS:  reg_rdata = {2'b0, rate_refused, wake_done, locked, busy, cal_failed, trained};
            CAUSE:   reg_rdata = cause;
            SLIPS:   reg_rdata = slips;
            CODE:    reg_rdata = {5'b0, ctle_code};
            MARGIN:  reg_rdata = margin;
            ERRORS:  reg_rdata = errors;
            SETTLE:  reg_rdata = settle;
            default: reg_rdata = 8'h00;
        endcase

endmodule
