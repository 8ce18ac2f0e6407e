// ============================================================================
// training.sv    slicer nulls and eye-margin search
// ============================================================================

module training #(
    parameter int OUTER_STEPS    = 16,      // outer threshold from the null, codes
    parameter int NULL_SAMPLES   = 64,      // decisions per null code
    parameter int WALK_WORDS     = 64,      // dwell per walk step, words of 16 symbols
    parameter int MIN_MARGIN     = 3,       // codes
    parameter int MAX_SLIPS      = 4,       // slip restarts in one training
    parameter int STEP_SETTLE    = 16,      // cycles after a threshold step
    parameter int CODE_SETTLE    = 64,      // cycles after a CTLE code or mode change
    parameter int READY_TIMEOUT  = 4096,
    parameter int SAMPLE_TIMEOUT = 1024,
    parameter int LOCK_TIMEOUT   = 2048,
    parameter logic [2:0] CTLE_RESET = 3'd4
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic        abort,
    input  logic        ready,              // DLL settled
    input  logic        slip_restart,

    // checker and null counts
    input  logic        locked,
    input  logic [7:0]  errors,
    input  logic        unlock_seen,
    input  logic [9:0]  ones,
    input  logic [9:0]  cycles,
    output logic        count_clear,
    output logic [1:0]  observe_phase,
    output logic        observe_parity,

    output logic [2:0]  ctle_code,
    output logic [71:0] thresholds,
    output logic        null_en,
    output logic        tx_idle,

    output logic        busy,
    output logic        trained,
    output logic        cal_failed,
    output logic [7:0]  cause,
    output logic [7:0]  margin
);

    // ------------------------------------------------------------------------
    // States and failure steps
    // ------------------------------------------------------------------------

    typedef enum logic [4:0] {
        IDLE, READY, NULL_ENTER, NULL_BEGIN, NULL_MEASURE, NULL_DECIDE, EYE_BEGIN, LOCK,
        CODE_BEGIN, CODE_LOCK, WALK_BEGIN, STEP_CHECK, STEP_APPLY, DWELL, EDGE, RELOCK,
        WALK_CENTRE, WALK_SIDES, WALK_MARGIN, WALK_DONE, CODE_DONE, FINISH, KEEP, SETTLE, RESUME
    } state_t;

    localparam logic [3:0] STEP_READY   = 4'd1;
    localparam logic [3:0] STEP_NULL    = 4'd2;
    localparam logic [3:0] STEP_LOCK    = 4'd3;
    localparam logic [3:0] STEP_WALK    = 4'd4;
    localparam logic [3:0] STEP_RELOCK  = 4'd5;
    localparam logic [3:0] STEP_RESUME  = 4'd6;

    localparam logic [3:0] CAUSE_RANGE   = 4'b0001;
    localparam logic [3:0] CAUSE_MARGIN  = 4'b0010;
    localparam logic [3:0] CAUSE_RAIL    = 4'b0100;
    localparam logic [3:0] CAUSE_TIMEOUT = 4'b1000;

    typedef enum logic [1:0] {
        PHASE_NULL, PHASE_LOCK, PHASE_CODES
    } part_t;

    state_t      state, after_settle, after_lock, resume_to;
    part_t       part;
    logic [15:0] timer;
    logic [7:0]  settle_cycles;

    // null
    logic [3:0]  slicer;
    logic [5:0]  walk_code;
    logic [5:0]  null_code [12];
    logic        majority_one, null_counted, walk_counted;
    logic [9:0]  count_excess, count_short;
    logic [9:0]  ones_excess;                   // ones over half at the code below
    logic [9:0]  ones_deficit;                  // ones under half at this code

    // eye walk
    logic [3:0]        code_index;
    logic              walk_upper;          // 0 lower, 1 upper
    logic              going_up;
    logic signed [7:0] delta, edge_up, edge_down, centre, lower_now, upper_now;
    logic signed [7:0] up_side, down_side;
    logic [7:0]        lower_margin, code_margin, walk_margin;
    logic [7:0]        lower_width, code_width, walk_width;         // codes between the edges
    logic              walk_rail, lower_rail, code_rail;
    logic              rail_hit, rail_hit_q, step_pass, settled;

    // best code
    logic              have_best;
    logic [2:0]        best_code;
    logic [7:0]        best_margin, best_width;
    logic signed [7:0] best_lower, best_upper;
    logic              best_rail;

    // codes
    logic [5:0]        threshold [12];
    logic [5:0]        target [12];
    logic [5:0]        nominal_code [12];
    logic signed [7:0] room_up [4], room_down [4];      // delta that reaches a rail
    logic [1:0]        slicer_phase, slicer_level;
    logic              null_mode;

    logic [2:0]        slips_seen;
    logic [2:0]        lock_tries;

    // ------------------------------------------------------------------------
    // Threshold codes
    // ------------------------------------------------------------------------

    function automatic logic [5:0] clamp(input logic signed [9:0] value);
        if (value < 0)       return 6'd0;
        else if (value > 63) return 6'd63;
        else                 return 6'(value);
    endfunction

    function automatic logic [5:0] nominal(input logic [5:0] null_value, input int s);
        if (s == 0)      return clamp(10'(null_value) - 10'(OUTER_STEPS));
        else if (s == 2) return clamp(10'(null_value) + 10'(OUTER_STEPS));
        else             return null_value;
    endfunction

    // Nominal codes and the room to each rail are registered, so a walk
    // step only adds or compares its delta.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int i = 0; i < 12; i++) nominal_code[i] <= nominal(6'd32, i % 3);
            for (int p = 0; p < 4; p++) begin
                room_up[p]   <= '0;
                room_down[p] <= '0;
            end
            rail_hit_q <= 1'b0;
        end else begin
            for (int i = 0; i < 12; i++) nominal_code[i] <= nominal(null_code[i], i % 3);
            for (int p = 0; p < 4; p++) begin
                room_up[p]   <= 8'sd63 - 8'($signed({2'b00, nominal_code[3*p + (walk_upper ? 2 : 0)]}));
                room_down[p] <= -8'($signed({2'b00, nominal_code[3*p + (walk_upper ? 2 : 0)]}));
            end
            rail_hit_q <= rail_hit;
        end

    assign slicer_phase = 2'(slicer / 3);
    assign slicer_level = 2'(slicer % 3);
    assign null_mode    = part == PHASE_NULL
                       && (state == NULL_BEGIN || state == NULL_MEASURE || state == SETTLE);

    // Parked slicers read known values, so b0 carries the nulled one: those
    // below it at code 0 read 1, those above at code 63 read 0.
    always_comb begin
        rail_hit = 1'b0;
        for (int p = 0; p < 4; p++)
            for (int s = 0; s < 3; s++) begin
                if (null_mode) begin
                    if (2'(p) != slicer_phase)       target[3*p+s] = threshold[3*p+s];
                    else if (2'(s) < slicer_level)   target[3*p+s] = 6'd0;
                    else if (2'(s) > slicer_level)   target[3*p+s] = 6'd63;
                    else                             target[3*p+s] = walk_code;
                end else begin
                    if (s == 0)      target[3*p+s] = clamp($signed(10'(nominal_code[3*p+s])) + 10'(lower_now));
                    else if (s == 2) target[3*p+s] = clamp($signed(10'(nominal_code[3*p+s])) + 10'(upper_now));
                    else             target[3*p+s] = nominal_code[3*p+s];
                end

            end

        // candidate step of the walked threshold
        for (int p = 0; p < 4; p++)
            if (going_up ? delta >= room_up[p] : delta <= room_down[p])
                rail_hit = 1'b1;
    end

    always_comb
        for (int i = 0; i < 12; i++)
            thresholds[6*i +: 6] = threshold[i];

    // Registered, so the select that the data domain reads leaves a flop.
    // It changes only ahead of a settle wait, long before the next clear.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            observe_phase  <= '0;
            observe_parity <= 1'b0;
        end else begin
            observe_phase  <= slicer_phase;
            observe_parity <= slicer_level == 2'd1;
        end

    // ------------------------------------------------------------------------
    // Measurements
    // ------------------------------------------------------------------------

    // counts clear on the edge that leaves the settle wait
    assign settled      = state == SETTLE && timer[7:0] == settle_cycles;
    assign count_clear  = settled && !abort && !slip_restart;

    // Counts are judged one cycle late, so a wait ignores its first cycle,
    // which still sees the counts from before the clear.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            null_counted <= 1'b0;
            walk_counted <= 1'b0;
            majority_one <= 1'b0;
            step_pass    <= 1'b0;
            count_excess <= '0;
            count_short  <= '0;
        end else begin
            null_counted <= 32'(cycles) * 2 >= NULL_SAMPLES;
            walk_counted <= 32'(cycles) >= 2 * WALK_WORDS;
            majority_one <= ones > cycles;          // two decisions a cycle
            step_pass    <= errors == '0 && !unlock_seen && locked;
            count_excess <= ones - cycles;
            count_short  <= cycles - ones;
        end


    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    task automatic settle_then(input state_t next_state, input logic [7:0] cycles_to_wait);
        state         <= SETTLE;
        timer         <= '0;
        after_settle  <= next_state;
        settle_cycles <= cycles_to_wait;
    endtask

    task automatic fail(input logic [3:0] flags, input logic [3:0] step);
        state      <= IDLE;
        cal_failed <= 1'b1;
        cause      <= {step, cause[3:0] | flags};
        null_en    <= 1'b0;
        tx_idle    <= 1'b0;
    endtask

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state         <= IDLE;
            after_settle  <= IDLE;
            after_lock    <= IDLE;
            resume_to     <= IDLE;
            part          <= PHASE_NULL;
            timer         <= '0;
            settle_cycles <= '0;
            slicer        <= '0;
            walk_code     <= '0;
            ones_excess   <= '0;
            ones_deficit  <= '0;
            code_index    <= '0;
            walk_upper    <= 1'b0;
            going_up      <= 1'b1;
            delta         <= '0;
            edge_up       <= '0;
            edge_down     <= '0;
            centre        <= '0;
            up_side       <= '0;
            down_side     <= '0;
            walk_margin   <= '0;
            walk_width    <= '0;
            lower_now     <= '0;
            upper_now     <= '0;
            lower_margin  <= '0;
            code_margin   <= '0;
            lower_width   <= '0;
            code_width    <= '0;
            walk_rail     <= 1'b0;
            lower_rail    <= 1'b0;
            code_rail     <= 1'b0;
            have_best     <= 1'b0;
            best_code     <= CTLE_RESET;
            best_margin   <= '0;
            best_width    <= '0;
            best_lower    <= '0;
            best_upper    <= '0;
            best_rail     <= 1'b0;
            slips_seen    <= '0;
            lock_tries    <= '0;
            ctle_code     <= CTLE_RESET;
            null_en       <= 1'b0;
            tx_idle       <= 1'b0;
            trained       <= 1'b0;
            cal_failed    <= 1'b0;
            cause         <= '0;
            margin        <= '0;
            for (int i = 0; i < 12; i++) begin
                null_code[i] <= 6'd32;
                threshold[i] <= i % 3 == 0 ? 6'(32 - OUTER_STEPS)
                              : i % 3 == 2 ? 6'(32 + OUTER_STEPS) : 6'd32;
            end
        end else begin
            timer <= timer + 1'b1;
            for (int i = 0; i < 12; i++)
                threshold[i] <= target[i];

            if (abort) begin
                state   <= IDLE;
                null_en <= 1'b0;
                tx_idle <= 1'b0;
            end else if (slip_restart && state != IDLE && state != READY) begin
                // repeat the interrupted null, or the search of the current CTLE code
                timer      <= '0;
                slips_seen <= slips_seen + 1'b1;
                if (slips_seen == 3'(MAX_SLIPS - 1))
                    fail(CAUSE_TIMEOUT, STEP_RESUME);
                else begin
                    state     <= RESUME;
                    case (part)
                        PHASE_NULL: resume_to <= NULL_BEGIN;
                        PHASE_LOCK: resume_to <= EYE_BEGIN;
                        default:    resume_to <= CODE_BEGIN;
                    endcase
                end
            end else
                case (state)
                    IDLE:
                        if (start) begin
                            state       <= READY;
                            timer       <= '0;
                            part        <= PHASE_NULL;
                            trained     <= 1'b0;
                            cal_failed  <= 1'b0;
                            cause       <= '0;
                            margin      <= '0;
                            have_best   <= 1'b0;
                            slips_seen  <= '0;
                            slicer      <= '0;
                        end

                    READY:
                        if (ready)                               state <= NULL_ENTER;
                        else if (timer == 16'(READY_TIMEOUT))    fail(CAUSE_TIMEOUT, STEP_READY);

                    RESUME:
                        if (ready)                               state <= resume_to;
                        else if (timer == 16'(READY_TIMEOUT))    fail(CAUSE_TIMEOUT, STEP_RESUME);

                    SETTLE:
                        if (settled) begin
                            state <= after_settle;
                            timer <= '0;
                        end

                    // ---- nulls --------------------------------------------------

                    NULL_ENTER: begin
                        null_en <= 1'b1;
                        tx_idle <= 1'b1;
                        timer   <= '0;
                        state   <= NULL_BEGIN;
                    end

                    NULL_BEGIN: begin
                        walk_code <= '0;
                        settle_then(NULL_MEASURE, 8'(CODE_SETTLE));
                    end

                    NULL_MEASURE:
                        if (timer != '0 && null_counted) begin
                            if (majority_one) begin
                                if (walk_code == 6'd63) fail(CAUSE_RANGE, 4'd0);
                                else begin
                                    ones_excess <= count_excess;
                                    walk_code   <= walk_code + 1'b1;
                                    settle_then(NULL_MEASURE, 8'(STEP_SETTLE));
                                end
                            end else if (walk_code == 6'd0)
                                fail(CAUSE_RANGE, 4'd0);
                            else begin
                                ones_deficit <= count_short;
                                state        <= NULL_DECIDE;
                            end
                        end else if (timer == 16'(SAMPLE_TIMEOUT))
                            fail(CAUSE_TIMEOUT, STEP_NULL);

                    // of the two codes around the sign change, the one nearer an even split
                    NULL_DECIDE: begin
                        null_code[slicer] <= ones_excess < ones_deficit ? walk_code - 1'b1 : walk_code;
                        if (slicer == 4'd11) state <= EYE_BEGIN;
                        else begin
                            slicer <= slicer + 1'b1;
                            state  <= NULL_BEGIN;
                        end
                    end

                    // ---- lock at nominal thresholds -----------------------------

                    EYE_BEGIN: begin
                        part       <= PHASE_LOCK;
                        lock_tries <= '0;
                        null_en    <= 1'b0;
                        tx_idle    <= 1'b0;
                        lower_now  <= '0;
                        upper_now  <= '0;
                        settle_then(LOCK, 8'(CODE_SETTLE));
                    end

                    // a CTLE code left from earlier may have no eye, so try the next
                    LOCK:
                        if (locked) begin
                            part       <= PHASE_CODES;
                            code_index <= '0;
                            state      <= CODE_BEGIN;
                        end else if (timer == 16'(LOCK_TIMEOUT)) begin
                            if (lock_tries == 3'd7)
                                fail(CAUSE_TIMEOUT, STEP_LOCK);
                            else begin
                                lock_tries <= lock_tries + 1'b1;
                                ctle_code  <= ctle_code + 1'b1;
                                settle_then(LOCK, 8'(CODE_SETTLE));
                            end
                        end

                    // ---- eye search per CTLE code -------------------------------

                    CODE_BEGIN: begin
                        ctle_code  <= code_index[2:0];
                        lower_now  <= '0;
                        upper_now  <= '0;
                        walk_upper <= 1'b0;
                        walk_rail  <= 1'b0;
                        settle_then(CODE_LOCK, 8'(CODE_SETTLE));
                    end

                    // a code that never locks has no eye, and is not a time-out
                    CODE_LOCK:
                        if (locked)
                            state <= WALK_BEGIN;
                        else if (timer == 16'(LOCK_TIMEOUT)) begin
                            code_margin <= '0;
                            code_width  <= '0;
                            code_rail   <= 1'b0;
                            lower_now   <= '0;
                            upper_now   <= '0;
                            state       <= CODE_DONE;
                        end

                    WALK_BEGIN: begin
                        delta     <= '0;
                        going_up  <= 1'b1;
                        walk_rail <= 1'b0;
                        state     <= STEP_CHECK;
                    end

                    // the rail check of the new delta is registered
                    STEP_CHECK:
                        state <= STEP_APPLY;

                    STEP_APPLY:
                        if (delta != 0 && rail_hit_q) begin
                            walk_rail <= 1'b1;
                            state     <= EDGE;
                        end else begin
                            if (walk_upper) upper_now <= delta;
                            else            lower_now <= delta;
                            settle_then(DWELL, 8'(STEP_SETTLE));
                        end

                    DWELL:
                        if (timer != '0 && walk_counted) begin
                            if (step_pass) begin
                                delta <= going_up ? delta + 8'sd1 : delta - 8'sd1;
                                state <= STEP_CHECK;
                            end else
                                state <= EDGE;
                        end else if (timer == 16'(SAMPLE_TIMEOUT))
                            fail(CAUSE_TIMEOUT, STEP_WALK);

                    EDGE:
                        if (delta == 0) begin
                            edge_up   <= '0;
                            edge_down <= '0;
                            state     <= WALK_CENTRE;
                        end else if (going_up) begin
                            edge_up  <= delta;
                            going_up <= 1'b0;
                            delta    <= -8'sd1;
                            if (walk_upper) upper_now <= '0;
                            else            lower_now <= '0;
                            after_lock <= STEP_CHECK;
                            settle_then(RELOCK, 8'(STEP_SETTLE));
                        end else begin
                            edge_down <= delta;
                            state     <= WALK_CENTRE;
                        end

                    RELOCK:
                        if (locked)                              state <= after_lock;
                        else if (timer == 16'(LOCK_TIMEOUT))     fail(CAUSE_TIMEOUT, STEP_RELOCK);

                    // one adder a cycle from the edges to the margin
                    WALK_CENTRE: begin
                        centre     <= 8'((9'(edge_up) + 9'(edge_down)) >>> 1);
                        walk_width <= 8'(edge_up - edge_down);
                        state      <= WALK_SIDES;
                    end

                    WALK_SIDES: begin
                        up_side   <= edge_up - centre;
                        down_side <= centre - edge_down;
                        state     <= WALK_MARGIN;
                    end

                    WALK_MARGIN: begin
                        walk_margin <= up_side < down_side ? 8'(up_side) : 8'(down_side);
                        state       <= WALK_DONE;
                    end

                    WALK_DONE:
                        if (!walk_upper) begin
                            lower_now    <= centre;
                            lower_margin <= walk_margin;
                            lower_width  <= walk_width;
                            lower_rail   <= walk_rail;
                            if (walk_margin == '0) begin
                                code_margin <= '0;
                                code_width  <= '0;
                                code_rail   <= walk_rail;
                                state       <= CODE_DONE;
                            end else begin
                                walk_upper <= 1'b1;
                                after_lock <= WALK_BEGIN;
                                settle_then(RELOCK, 8'(STEP_SETTLE));
                            end
                        end else begin
                            upper_now   <= centre;
                            code_margin <= walk_margin < lower_margin ? walk_margin : lower_margin;
                            code_width  <= lower_width + walk_width;
                            code_rail   <= walk_rail | lower_rail;
                            state       <= CODE_DONE;
                        end

                    // the wider pair of eyes breaks a tie
                    CODE_DONE: begin
                        if (!have_best || code_margin > best_margin
                                       || code_margin == best_margin && code_width > best_width) begin
                            have_best   <= 1'b1;
                            best_code   <= code_index[2:0];
                            best_margin <= code_margin;
                            best_width  <= code_width;
                            best_lower  <= lower_now;
                            best_upper  <= upper_now;
                            best_rail   <= code_rail;
                        end
                        code_index <= code_index + 1'b1;
                        if (code_index == 4'd7) state <= FINISH;
                        else                    state <= CODE_BEGIN;
                    end

                    // ---- keep the best code -------------------------------------

                    FINISH: begin
                        ctle_code <= best_code;
                        lower_now <= best_lower;
                        upper_now <= best_upper;
                        margin    <= best_margin;
                        state     <= KEEP;
                    end

                    // busy falls with the kept thresholds on the pins
                    KEEP: begin
                        state <= IDLE;
                        if (best_margin < 8'(MIN_MARGIN) || best_rail) begin
                            cal_failed <= 1'b1;
                            cause      <= {4'd0, (best_rail ? CAUSE_RAIL : 4'd0)
                                                 | (best_margin < 8'(MIN_MARGIN) ? CAUSE_MARGIN : 4'd0)};
                        end else
                            trained <= 1'b1;
                    end

                    default: state <= IDLE;
                endcase
        end

    assign busy = state != IDLE;

endmodule
