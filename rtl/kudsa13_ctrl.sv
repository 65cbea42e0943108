// kudsa13 cycle controller

module kudsa13_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ce,
    input  logic       we,
    input  logic [5:0] a,
    input  logic [3:0] d,
    input  logic       speed,
    input  logic       stby,
    output logic [3:0] row,
    output logic [3:0] col,
    output logic       wlen,
    output logic       pre_b,
    output logic       wden,
    output logic [3:0] din,
    output logic       sae
);

    // SPEED and STBY are latched like the command and may change only in a
    // cycle with CE low. The logic assumes the tap select and the access
    // gating stay static from the latch closing to its reopening, otherwise
    // SAE could be cut short or switch taps in the middle of a read.

    logic       hold_command, hold_address;
    logic       release_tap;
    logic       sense_tap;
    logic       ce_q, we_q, speed_q, stby_q;
    logic [5:0] a_q;
    logic [3:0] d_q;

    // Delay chain
    sae_chain u_chain (
        .clk        (clk),
        .speed      (speed_q),
        .release_tap(release_tap),
        .sense_tap  (sense_tap)
    );

    // Hold the latches from CLK rise until the delayed CLK falls, so that
    // no new row or column reaches the array while the word line is closing.
    // Two gates share the 14 latches within the kit's fanout limit of 8, so
    // the placed netlist needs no clock buffers before the latch gates.
    (* keep *) sg13g2_or2_2 u_hold_command (.A(clk), .B(release_tap), .X(hold_command));
    (* keep *) sg13g2_or2_2 u_hold_address (.A(clk), .B(release_tap), .X(hold_address));

    // Input latches, transparent while hold is low.
    // The address has to reach row and col before CLK rises, so its setup is
    // the latch D to Q plus the decode. At ss_cold A to col takes 0.8 ns in
    // the ctrl_timing bench, and a sweep of the A edge there opened the wrong
    // word line below 0.24 ns of setup. Hold after CLK rise is about 0.12 ns
    // at ss_cold, the delay of the hold gates to the latch gates.
    (* keep *) sg13g2_dllrq_1 u_ce_latch    (.D(ce),    .GATE_N(hold_command), .RESET_B(rst_n), .Q(ce_q));
    (* keep *) sg13g2_dllrq_1 u_we_latch    (.D(we),    .GATE_N(hold_command), .RESET_B(rst_n), .Q(we_q));
    (* keep *) sg13g2_dllrq_1 u_speed_latch (.D(speed), .GATE_N(hold_command), .RESET_B(rst_n), .Q(speed_q));
    (* keep *) sg13g2_dllrq_1 u_stby_latch  (.D(stby),  .GATE_N(hold_command), .RESET_B(rst_n), .Q(stby_q));

    for (genvar i = 0; i < 6; i++) begin : g_addr
        (* keep *) sg13g2_dllrq_1 u_latch (.D(a[i]), .GATE_N(hold_address), .RESET_B(rst_n), .Q(a_q[i]));
    end

    for (genvar i = 0; i < 4; i++) begin : g_data
        (* keep *) sg13g2_dllrq_1 u_latch (.D(d[i]), .GATE_N(hold_command), .RESET_B(rst_n), .Q(d_q[i]));
    end

    // Access qualifiers
    logic access, read, write;
    assign access = ce_q & ~stby_q;
    assign read   = access & ~we_q;
    assign write  = access & we_q;

    // Row and column select, settled while CLK is low
    assign row = a_q[5:2];
    assign col = access ? 4'b0001 << a_q[1:0] : 4'b0000;
    assign din = d_q;

    // Word-line enable, one gate after CLK
    (* keep *) sg13g2_and2_1 u_wlen (.A(clk), .B(access), .X(wlen));

    // Precharge off from CLK rise until the delayed CLK falls.
    // CLK goes straight into the wide a21oi, since pre_b has to clear the
    // precharge before the word line opens two decoder gates after wlen.
    logic release_access, pre_n;
    (* keep *) sg13g2_and2_1  u_pre_release (.A(release_tap), .B(access), .X(release_access));
    (* keep *) sg13g2_a21oi_2 u_pre_gate    (.A1(clk), .A2(access), .B1(release_access), .Y(pre_n));
    (* keep *) sg13g2_inv_4   u_pre_driver  (.A(pre_n), .Y(pre_b));

    // Write enable for the high phase
    (* keep *) sg13g2_and2_1 u_wden (.A(clk), .B(write), .X(wden));

    // Sense enable from the chosen tap
    (* keep *) sg13g2_and3_2 u_sae (.A(sense_tap), .B(clk), .C(read), .X(sae));

endmodule
