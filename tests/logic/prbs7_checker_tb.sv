// ============================================================================
// prbs7_checker_tb.sv    known answers of the PRBS7 generator and checker
// ============================================================================

`timescale 1ns / 1ps

module prbs7_checker_tb;

    logic        clk = 1'b0, rst_n;
    logic [15:0] symbols, gray, flip;
    logic        locked;
    logic        error;
    logic [1:0]  source;                // 0 generator, 1 zeros, 2 ones

    prbs7_generator prbs_generator (.clk(clk), .rst_n(rst_n), .symbols(symbols));
    prbs7_checker   prbs_checker   (.clk(clk), .rst_n(rst_n), .gray(gray), .locked(locked), .error(error));

    always #2 clk = !clk;

    // binary levels to Gray pairs, as data_capture does
    always_comb
        for (int j = 0; j < 8; j++)
            gray[2*j +: 2] = source == 2'd1 ? 2'b00
                           : source == 2'd2 ? 2'b11
                           : {symbols[2*j+1], symbols[2*j+1] ^ symbols[2*j]} ^ flip[2*j +: 2];

    int failures = 0;
    int counted;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    task automatic restart(input logic [1:0] from);
        source = from;
        flip   = '0;
        rst_n  = 1'b0;
        #10 rst_n = 1'b1;
    endtask

    // errored cycles reported over a number of cycles
    task automatic count(input int cycles);
        counted = 0;
        repeat (cycles) begin
            @(posedge clk) #0.5;
            counted += error;
        end
    endtask

    // the generator's Gray bits must follow x^7 + x^6 + 1 and repeat every 127 symbols
    logic [254:0] stream;
    int           recurrence_ok;

    initial begin
        #1 restart(2'd0);

        // ---- generator: recurrence and period -------------------------------
        repeat (4) @(posedge clk);
        for (int c = 0; c < 16; c++) begin
            @(posedge clk) #0.5;
            for (int k = 0; k < 16; k++)
                if (16 * c + k < 255) stream[16 * c + k] = gray[k ^ 1];
        end
        recurrence_ok = 1;
        for (int n = 7; n < 255; n++)
            if (stream[n] != (stream[n-6] ^ stream[n-7])) recurrence_ok = 0;
        check(recurrence_ok == 1, "generator: x^7 + x^6 + 1 recurrence");
        check(stream[253:0] != '0, "generator: not stuck at zero");
        check(stream[126:0] == stream[253:127], "generator: period of 127 bits, 127 symbols in 254 bits");

        // ---- clean PRBS7: lock and no error ----------------------------------
        restart(2'd0);
        repeat (8) @(posedge clk);
        check(locked, "clean: locked within eight cycles");
        count(500);
        check(locked && counted == 0, $sformatf("clean: no errored cycle in 8000 bits (%0d)", counted));

        // ---- one wrong bit counts once ---------------------------------------
        fork
            count(20);
            begin
                @(negedge clk) flip = 16'h0040;
                @(negedge clk) flip = '0;
            end
        join
        check(locked && counted == 1, $sformatf("one wrong bit: one errored cycle (%0d)", counted));

        // ---- zeros after lock: every cycle errored ---------------------------
        // the error flag trails its word by two cycles
        @(negedge clk) source = 2'd1;
        @(posedge clk);
        count(4);
        check(counted == 4, $sformatf("zeros after lock: errored cycles (%0d of 4)", counted));
        count(20);
        check(!locked, "zeros after lock: lock dropped");
        @(negedge clk) source = 2'd0;
        repeat (12) @(posedge clk);
        check(locked, "back to PRBS7: locked again");

        // ---- zeros or ones from reset never lock -----------------------------
        restart(2'd1);
        repeat (200) @(posedge clk);
        check(!locked, "zeros from reset: never locked");
        restart(2'd2);
        repeat (200) @(posedge clk);
        check(!locked, "ones from reset: never locked");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
