// ============================================================================
// rx_logic_tb.sv    self-checking testbench on a behavioural slice
// ============================================================================

`timescale 1ns / 1ps

module rx_logic_tb;

    // ------------------------------------------------------------------------
    // Behavioural slice
    // ------------------------------------------------------------------------

    real lsb           = 8.0;       // mV per DAC code
    real amplitude     = 170.0;     // mV, outer level
    real isi_per_code  = 0.05;      // first post-cursor per code away from the best
    real isi_floor     = 0.0;
    int  best_ctle     = 5;
    real noise_mv      = 1.5;
    real offset [12];               // mV, input-referred
    bit  far_end_on    = 1'b1;
    bit  slip_flag     = 1'b0;
    real wclk_half     = 4.0;

    logic        wclk = 1'b0, clk250 = 1'b0, rst_n = 1'b1;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = '0;
    logic [7:0]  reg_wdata = '0;
    logic        slip;
    logic [15:0] d = '0;

    logic [7:0]  reg_rdata;
    logic [2:0]  ctle_code;
    logic [71:0] thresholds;
    logic        analog_en, null_en, tx_idle, dll_en, dll_preset, rate;
    logic [31:0] word;
    logic        word_valid;
    logic [15:0] prbs_gen_symbols;

    rx_logic dut (.*);

    assign slip = slip_flag;

    // wclk always runs, clk250 only while the DLL is released
    always #(wclk_half) wclk = !wclk;
    always begin
        #(wclk_half / 2.0);
        if (dll_en) clk250 = !clk250;
        else        clk250 = 1'b0;
    end

    int   seed = 11;
    real  previous = 0.0;
    int   sent [$];                 // transmitted levels, oldest first

    function automatic real threshold_mv(input int i);
        return (real'(thresholds[6*i +: 6]) - 31.5) * lsb + offset[i];
    endfunction

    // eight symbols a cycle, launched on the falling edge
    always @(negedge clk250) begin
        logic [15:0] next_d;
        for (int j = 0; j < 8; j++) begin
            int  level, p;
            real x, y;
            logic t0, t1, t2;
            level = {prbs_gen_symbols[2*j+1], prbs_gen_symbols[2*j]};
            x     = (2.0 * level - 3.0) / 3.0;
            p     = j % 4;
            y     = far_end_on && !tx_idle ? amplitude * (x + isi(ctle_code) * previous) : 0.0;
            if (null_en) y = 0.0;
            previous = far_end_on && !tx_idle ? x : 0.0;
            sent.push_back(level);
            y  = y + noise_mv * $dist_normal(seed, 0, 1000) / 1000.0;
            t0 = analog_en && y > threshold_mv(3*p);
            t1 = analog_en && y > threshold_mv(3*p + 1);
            t2 = analog_en && y > threshold_mv(3*p + 2);
            next_d[2*j +: 2] = {t1, t0 ^ t1 ^ t2};
        end
        if (sent.size() > 4096) repeat (sent.size() - 4096) void'(sent.pop_front());
        d <= next_d;
    end

    function automatic real isi(input logic [2:0] code);
        int away;
        away = int'(code) - best_ctle;
        return isi_floor + isi_per_code * (away < 0 ? -away : away);
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures = 0;
    int cases    = 0;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %0t ns: %s", $time / 1000, what);
        end
    endtask

    task automatic write_register(input logic [3:0] address, input logic [7:0] value);
        @(negedge wclk);
        reg_address = address;
        reg_wdata   = value;
        reg_write   = 1'b1;
        @(negedge wclk);
        reg_write   = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] value);
        @(negedge wclk);
        reg_address = address;
        #1 value = reg_rdata;
    endtask

    // wait until STATUS & mask equals want, at most limit wclk cycles
    task automatic wait_status(input logic [7:0] mask, input logic [7:0] want, input int limit,
                               output int waited);
        logic [7:0] status;
        waited = 0;
        do begin
            read_register(4'd1, status);
            waited++;
        end while ((status & mask) != want && waited < limit);
    endtask

    task automatic power_up();
        #1  rst_n = 1'b0;
        #50 rst_n = 1'b1;
    endtask

    task automatic nominal_slice();
        amplitude    = 170.0;
        isi_per_code = 0.05;
        isi_floor    = 0.0;
        lsb          = 8.0;
        best_ctle    = 5;
        far_end_on   = 1'b1;
        slip_flag    = 1'b0;
        for (int i = 0; i < 12; i++)
            offset[i] = real'((i * 37) % 41 - 20);     // -20 to +20 mV
    endtask

    task automatic train(output logic [7:0] status, output logic [7:0] cause);
        int waited;
        write_register(4'd0, {5'b0, 1'b1, 1'b0, rate});
        wait_status(8'h04, 8'h00, 200000, waited);
        read_register(4'd1, status);
        read_register(4'd2, cause);
        $display("training: %0d wclk, STATUS %02h, CAUSE %02h", waited, status, cause);
    endtask

    // ------------------------------------------------------------------------
    // Word and generator checks, always on
    // ------------------------------------------------------------------------

    int word_offset = -1, words_checked = 0, word_mismatches = 0;
    bit check_words = 1'b0;

    // one latency for every word between restarts
    always @(negedge dll_en) word_offset = -1;

    always @(posedge clk250)
        if (word_valid && check_words) begin
            int found;
            found = -1;
            for (int back = 16; back < 64 && found < 0; back++) begin
                int ok;
                ok = 1;
                for (int j = 0; j < 16; j++) begin
                    int level;
                    level = sent[sent.size() - back + j];
                    if (word[2*j +: 2] != {level[1], level[1] ^ level[0]}) ok = 0;
                end
                if (ok) found = back;
            end
            words_checked++;
            if (word_offset < 0) word_offset = found;
            if (found < 0 || found != word_offset) word_mismatches++;
        end

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    logic [7:0] status, cause, value;
    int         waited;

    initial begin
        nominal_slice();
        power_up();

        // ---- power-up: restart, then the settle count ----------------------
        cases++;
        repeat (3) @(posedge wclk);
        check(!dll_en && !dll_preset && analog_en, "power-up: line held empty");
        wait (dll_preset);
        check(!dll_en, "power-up: preset with the line held");
        wait (!dll_preset);
        #1 check(dll_en, "power-up: preset low and dll_en high together");
        wait_status(8'h10, 8'h10, 400, waited);
        $display("power-up settle: %0d wclk", waited);
        check(waited >= 120 && waited < 140, "power-up: settle count of 128 wclk");

        // ---- training on a clean eye ---------------------------------------
        cases++;
        train(status, cause);
        check(status[0] && !status[1], "training: trained without failure");
        read_register(4'd4, value);
        check(value == 3'(best_ctle), $sformatf("training: kept CTLE code %0d", value));
        read_register(4'd5, value);
        $display("training: margin %0d codes", value);
        check(value >= 3, "training: margin of three codes or more");
        for (int i = 0; i < 12; i++) begin
            real error_mv;
            error_mv = threshold_mv(i) - (i % 3 == 0 ? -113.3 : i % 3 == 2 ? 113.3 : 0.0);
            $display("slicer %2d: code %2d, %6.1f mV from the eye centre", i,
                     thresholds[6*i +: 6], error_mv);
            check(error_mv < 3.0 * lsb && error_mv > -3.0 * lsb,
                  $sformatf("training: slicer %0d within three codes of the eye centre", i));
        end
        check_words = 1'b1;
        repeat (2000) @(posedge wclk);
        check_words = 1'b0;
        $display("words: %0d checked at a latency of %0d symbols", words_checked, word_offset);
        check(words_checked > 1000 && word_mismatches == 0,
              $sformatf("words: %0d checked, %0d not in the sent sequence", words_checked, word_mismatches));
        write_register(4'd6, 8'h00);
        repeat (200) @(posedge wclk);
        read_register(4'd6, value);
        read_register(4'd1, status);
        check(status[3] && value == 0, "trained: checker in lock with no error");

        // ---- rate outside idle is refused ----------------------------------
        cases++;
        write_register(4'd0, 8'h00);
        read_register(4'd1, status);
        check(status[5] && rate, "rate: refused outside idle");

        // ---- idle, rate change, wake ---------------------------------------
        cases++;
        slip_flag = 1'b1;
        write_register(4'd0, 8'h03);
        repeat (4) @(posedge wclk);
        check(!analog_en && !dll_en, "idle: analog and DLL off");
        repeat (100) @(posedge wclk);
        read_register(4'd3, value);
        check(value == 0, "idle: slip flag not counted");
        write_register(4'd0, 8'h02);
        read_register(4'd1, status);
        check(!rate && !status[5], "idle: rate taken, refusal cleared");
        wclk_half = 8.0;
        slip_flag = 1'b0;
        write_register(4'd0, 8'h00);
        wait_status(8'h10, 8'h10, 400, waited);
        $display("wake at half rate: %0d wclk", waited);
        check(waited >= 120 && waited < 140, "wake: settle count");
        check(ctle_code == 3'(best_ctle), "wake: codes kept");
        repeat (100) @(posedge wclk);
        read_register(4'd1, status);
        check(status[3], "wake: checker back in lock with kept codes");

        // ---- slip at wake restarts the settle count ------------------------
        cases++;
        write_register(4'd0, 8'h02);
        repeat (10) @(posedge wclk);
        write_register(4'd0, 8'h00);
        repeat (60) @(posedge wclk);
        slip_flag = 1'b1;
        repeat (12) @(posedge wclk);
        slip_flag = 1'b0;
        wait_status(8'h10, 8'h10, 400, waited);
        read_register(4'd3, value);
        $display("slip at wake: %0d more wclk, SLIPS %0d", waited, value);
        check(value == 1, "slip at wake: one restart counted");
        check(waited >= 120, "slip at wake: settle count restarted");

        // ---- slip during training ------------------------------------------
        cases++;
        fork
            train(status, cause);
            begin
                wait (dut.sequencer.part == 2'd0);
                wait (dut.sequencer.part == 2'd2);
                repeat (3000) @(posedge wclk);
                check(dut.sequencer.busy, "slip in training: slip during the eye search");
                slip_flag = 1'b1;
                repeat (12) @(posedge wclk);
                slip_flag = 1'b0;
            end
        join
        read_register(4'd3, value);
        check(value == 2, "slip in training: restart counted");
        check(status[0] && !status[1], "slip in training: still trained");
        read_register(4'd5, value);
        $display("slip in training: CTLE code %0d, margin %0d codes", ctle_code, value);
        check(ctle_code >= 3'(best_ctle - 1) && ctle_code <= 3'(best_ctle + 1) && value >= 5,
              "slip in training: a code next to the best kept");

        // ---- silent far end --------------------------------------------------
        cases++;
        far_end_on = 1'b0;
        train(status, cause);
        check(status[1] && cause[3] && cause[7:4] == 4'd3, "silent far end: lock time-out flagged");
        far_end_on = 1'b1;

        // ---- closed eye: margin under three codes ---------------------------
        cases++;
        isi_per_code = 0.0;
        isi_floor    = 0.26;
        lsb          = 7.0;                              // nominal outer thresholds at the eye centre
        train(status, cause);
        check(status[1] && cause[1], "closed eye: margin failure flagged");
        nominal_slice();

        // ---- rail taken as an edge -------------------------------------------
        cases++;
        amplitude = 200.0;
        lsb       = 5.0;                                 // outer eye centres beyond the DAC span
        train(status, cause);
        check(status[1] && cause[2], "rail edge: flagged");
        nominal_slice();

        // ---- null out of range ------------------------------------------------
        cases++;
        offset[7] = 300.0;
        train(status, cause);
        check(status[1] && cause[0], "null out of range: flagged");
        nominal_slice();

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
