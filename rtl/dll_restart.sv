// ============================================================================
// dll_restart.sv    DLL restart, idle and wake settle count
// ============================================================================

module dll_restart #(
    parameter int EMPTY_CYCLES  = 2,
    parameter int PRESET_CYCLES = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       idle,
    input  logic       slip_restart,
    input  logic [7:0] settle,          // units of 8 cycles
    output logic       analog_en,
    output logic       dll_en,
    output logic       dll_preset,
    output logic       data_hold,
    output logic       settling,
    output logic       ready
);

    typedef enum logic [2:0] {
        IDLE   = 3'd0,
        EMPTY  = 3'd1,
        PRESET = 3'd2,
        SETTLE = 3'd3,
        RUN    = 3'd4
    } state_t;

    state_t      state, next;
    logic [10:0] count;
    logic        count_done;

    always_comb
        case (state)
            EMPTY:   count_done = count == 11'(EMPTY_CYCLES - 1);
            PRESET:  count_done = count == 11'(PRESET_CYCLES - 1);
            SETTLE:  count_done = count >= {settle, 3'b000};
            default: count_done = 1'b0;
        endcase

    // next state
    always_comb begin
        next = state;
        if (idle)
            next = IDLE;
        else
            case (state)
                IDLE:    next = EMPTY;
                EMPTY:   if (count_done) next = PRESET;
                PRESET:  if (count_done) next = SETTLE;
                SETTLE:  if (slip_restart) next = EMPTY;
                         else if (count_done) next = RUN;
                RUN:     if (slip_restart) next = EMPTY;
                default: next = EMPTY;
            endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= EMPTY;
            count <= '0;
        end else begin
            state <= next;
            count <= next != state ? '0 : count + 1'b1;
        end

    // outputs registered from the next state, so the analog sees no hazard
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            analog_en  <= 1'b1;
            dll_en     <= 1'b0;
            dll_preset <= 1'b0;
            data_hold  <= 1'b1;
            settling   <= 1'b1;
            ready      <= 1'b0;
        end else begin
            analog_en  <= next != IDLE;
            dll_en     <= next == SETTLE || next == RUN;
            dll_preset <= next == PRESET;
            data_hold  <= next != SETTLE && next != RUN;
            settling   <= next == EMPTY || next == PRESET || next == SETTLE;
            ready      <= next == RUN;
        end

endmodule
