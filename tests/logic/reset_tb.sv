`timescale 1ns/1ps
// kudsa13 reset test

module reset_tb;

    localparam int CYCLES = 8;

    logic       CLK = 0, RST_N, CE, WE, SPEED, STBY;
    logic [5:0] A;
    logic [3:0] D;
    wire  [3:0] Q;

    kudsa13_model dut (.*);

    integer unknown_outputs = 0;
    integer samples = 0;

    // Count every output bit that is X or Z
    task automatic sample(input string when);
        logic [18:0] outputs;
        int          unknown = 0;
        outputs = {Q, dut.row, dut.col, dut.wlen, dut.pre_b, dut.wden, dut.din, dut.sae};
        for (int b = 0; b < $bits(outputs); b++) if ($isunknown(outputs[b])) unknown++;
        if (unknown)
            $display("reset_tb: %0d unknown at %.2f ns (%s): Q %b row %b col %b wlen %b pre_b %b wden %b din %b sae %b",
                     unknown, $realtime, when, Q, dut.row, dut.col, dut.wlen, dut.pre_b, dut.wden, dut.din, dut.sae);
        unknown_outputs += unknown;
        samples++;
    endtask

    // Sample just after each edge and in the middle of each phase
    task automatic run_cycles(input string when);
        repeat (CYCLES) begin
            #2.5 sample(when);
            #2.5 CLK = 1;
            #0.1 sample(when);
            #2.4 sample(when);
            #2.5 CLK = 0;
            #0.1 sample(when);
        end
    endtask

    initial begin
        // Every input unknown until RST_N is asserted
        #2.0 RST_N = 0;
        $display("reset_tb: RST_N asserted with the other inputs unknown, clock running");
        run_cycles("in reset");

        RST_N = 1;
        CE    = 0;
        WE    = 0;
        A     = 0;
        D     = 0;
        SPEED = 1;
        STBY  = 0;
        $display("reset_tb: RST_N released, CE low");
        run_cycles("idle after reset");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_tb: done, %0d unknown output bits in %0d samples", unknown_outputs, samples);
        $finish;
    end

endmodule
