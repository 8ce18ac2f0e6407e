// ============================================================================
// reset_tb.sv    unknown outputs of rx_logic after reset
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

    logic        wclk = 1'b0, clk250 = 1'b0, rst_n = 1'b1;
    logic        reg_write = 1'b0, slip = 1'b0;
    logic [3:0]  reg_address = '0;
    logic [7:0]  reg_wdata = '0;
    logic [15:0] d = 16'h5a3c;

    logic [7:0]  reg_rdata;
    logic [2:0]  ctle_code;
    logic [71:0] thresholds;
    logic        analog_en, null_en, tx_idle, dll_en, dll_preset, rate;
    logic [31:0] word;
    logic        word_valid;
    logic [15:0] prbs_gen_symbols;

    rx_logic dut (.*);

    // clocks at full rate, d launched on the falling edge
    always #4.0 wclk   = !wclk;
    always #2.0 clk250 = !clk250;
    always @(negedge clk250) d <= {d[14:0], d[15] ^ d[13] ^ d[12] ^ d[10]};

    logic [137:0] outputs, unknown;
    int           samples;

    assign outputs = {reg_rdata, ctle_code, thresholds, analog_en, null_en, tx_idle, dll_en,
                      dll_preset, rate, word, word_valid, prbs_gen_symbols};

    // Every bit that is x or z in any sample after reset counts once.
    task automatic sample();
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
        samples++;
    endtask

    initial begin
        unknown = '0;
        samples = 0;

        // reset with clocks running, a real falling edge at 1 ns
        #1   rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #20;

        // every register address, then through the restart and settle count
        repeat (4)
            for (int a = 0; a < 16; a++) begin
                @(negedge wclk) reg_address = 4'(a);
                #1 sample();
            end
        repeat (400) begin
            @(negedge wclk) reg_address = reg_address + 1'b1;
            #1 sample();
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
