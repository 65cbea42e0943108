`timescale 1ns/1ps
// kudsa13 March C- on the model

module march_tb;

    localparam real BIAS_SETTLE_NS = 100.0;
    localparam int  WORDS = 64;

    logic       CLK = 0, RST_N = 0, CE = 0, WE = 0, SPEED = 1, STBY = 0;
    logic [5:0] A = 0;
    logic [3:0] D = 0;
    wire  [3:0] Q;

    kudsa13_model #(.BIAS_SETTLE_NS(BIAS_SETTLE_NS)) dut (.*);

    real        period = 10.0;
    logic [3:0] memory [0:WORDS-1];
    real        access_worst [0:1];
    real        split_min [0:1];
    integer     bit_errors [0:1];
    integer     reads_checked = 0;

    // One clock cycle; inputs change 1 ns after the falling edge, far from the latch window
    task automatic cycle(input logic ce, input logic we, input int address, input logic [3:0] data);
        CE = ce;
        WE = we;
        A  = address;
        D  = data;
        #(period / 2 - 1.0) CLK = 1;
        #(period / 2) CLK = 0;
        #1.0;
    endtask

    task automatic write_word(input int address, input logic [3:0] data);
        cycle(1, 1, address, data);
        memory[address] = data;
    endtask

    // Read and check at the end of the cycle, past every access time
    task automatic read_word(input int address, input string element);
        int    errors = 0;
        string mark = "";
        cycle(1, 0, address, 4'b0);
        for (int b = 0; b < 4; b++) if (Q[b] !== memory[address][b]) errors++;
        if (errors) mark = "  WRONG";
        bit_errors[SPEED] += errors;
        reads_checked++;
        for (int b = 0; b < 4; b++) begin
            if (dut.read_access_ns[b] > access_worst[SPEED]) access_worst[SPEED] = dut.read_access_ns[b];
            if (dut.read_split_mv[b] < split_min[SPEED]) split_min[SPEED] = dut.read_split_mv[b];
        end
        $display("read %s %-6s address %2d q %b expected %b split_mv %6.1f %6.1f %6.1f %6.1f margin_mv %6.1f %6.1f %6.1f %6.1f collector_mv %6.1f %6.1f %6.1f %6.1f access_ns %.3f %.3f %.3f %.3f%s",
                 SPEED ? "fast" : "lp  ", element, address, Q, memory[address],
                 dut.read_split_mv[0], dut.read_split_mv[1], dut.read_split_mv[2], dut.read_split_mv[3],
                 dut.read_margin_mv[0], dut.read_margin_mv[1], dut.read_margin_mv[2], dut.read_margin_mv[3],
                 dut.read_collector_mv[0], dut.read_collector_mv[1], dut.read_collector_mv[2], dut.read_collector_mv[3],
                 dut.read_access_ns[0], dut.read_access_ns[1], dut.read_access_ns[2], dut.read_access_ns[3],
                 mark);
    endtask

    // March C-: up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); down(r0)
    task automatic march_c_minus;
        for (int i = 0; i < WORDS; i++) write_word(i, 4'h0);
        for (int i = 0; i < WORDS; i++) begin read_word(i, "up r0"); write_word(i, 4'hf); end
        for (int i = 0; i < WORDS; i++) begin read_word(i, "up r1"); write_word(i, 4'h0); end
        for (int i = WORDS - 1; i >= 0; i--) begin read_word(i, "dn r0"); write_word(i, 4'hf); end
        for (int i = WORDS - 1; i >= 0; i--) begin read_word(i, "dn r1"); write_word(i, 4'h0); end
        for (int i = WORDS - 1; i >= 0; i--) read_word(i, "dn r0");
    endtask

    // Idle until the next rising edge is a bias settling time after the change
    task automatic settle(input real t_change);
        while ($realtime + period / 2 - 1.0 < t_change + BIAS_SETTLE_NS) cycle(0, 0, 0, 4'b0);
    endtask

    initial begin
        real t_change;
        for (int m = 0; m < 2; m++) begin
            access_worst[m] = 0.0;
            split_min[m]    = 1.0e9;
            bit_errors[m]   = 0;
        end

        // Reset with the clock running, then wait for the bias after power-up
        $display("march_tb: reset, fast mode at 100 MHz");
        #1.0;
        repeat (4) cycle(0, 0, 0, 4'b0);
        RST_N = 1;
        settle(0.0);

        $display("march_tb: March C- in fast mode");
        march_c_minus();

        // Lower SPEED at the falling edge of the cycle after the last access
        CE = 0;
        #(period / 2 - 1.0) CLK = 1;
        #(period / 2) CLK = 0;
        SPEED = 0;
        t_change = $realtime;
        #1.0;
        settle(t_change);
        period = 40.0;

        $display("march_tb: March C- in low-power mode at 25 MHz");
        march_c_minus();

        $display("model_access_fast_ns = %.4f", access_worst[1]);
        $display("model_access_lp_ns = %.4f", access_worst[0]);
        $display("model_split_min_fast_mv = %.3f", split_min[1]);
        $display("model_split_min_lp_mv = %.3f", split_min[0]);
        $display("model_bit_errors_fast = %0d", bit_errors[1]);
        $display("model_bit_errors_lp = %0d", bit_errors[0]);
        $display("model_reads = %0d", dut.decisions);
        $display("model_reads_checked = %0d", reads_checked);
        $display("model_undefined_reads = %0d", dut.undefined_reads);
        $display("model_rule_violations = %0d", dut.rule_violations);
        for (int k = 3; k <= 5; k++) begin
            $display("model_yield_fast_%0dsigma_pct = %.3f", k, dut.yield_pct(1, k));
            $display("model_yield_lp_%0dsigma_pct = %.3f", k, dut.yield_pct(0, k));
        end
        $display("march_tb: done");
        $finish;
    end

endmodule
