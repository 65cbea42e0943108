`timescale 1ns/1ps
// kudsa13 real-number model

module kudsa13_model #(
    parameter real        BIAS_SETTLE_NS = 100.0,
    parameter logic [3:0] Q_START        = 4'b0000
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CE,
    input  logic       WE,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] Q,
    input  logic       SPEED,
    input  logic       STBY
);

    // Parameters from the runner's plusargs
    string corner;
    real   vdd_v, t_wl_ns, t_sae_fast_ns, t_sae_lp_ns, i_cell_ua, i_cell_sigma_pct, c_dl_ff;
    real   gain_fast, gain_lp, sigma_fast_mv, sigma_lp_mv, t_sq_fast_ns, t_sq_lp_ns, tau_fast_ns, tau_lp_ns;
    integer seed = 13;
    bit     nominal;
    real    cell_draw [0:255];
    real    offset_mv [0:7];

    task automatic need(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "kudsa13_model: parameter %s missing (plusarg +%s=VALUE)", name, name);
    endtask

    initial begin
        if (!$value$plusargs("corner=%s", corner))
            $fatal(1, "kudsa13_model: parameter corner missing (plusarg +corner=NAME)");
        need("vdd_v", vdd_v);
        need("t_wl_ns", t_wl_ns);
        need("t_sae_fast_ns", t_sae_fast_ns);
        need("t_sae_lp_ns", t_sae_lp_ns);
        need("i_cell_ua", i_cell_ua);
        need("i_cell_sigma_pct", i_cell_sigma_pct);
        need("c_dl_ff", c_dl_ff);
        need("gain_fast", gain_fast);
        need("gain_lp", gain_lp);
        need("sigma_fast_mv", sigma_fast_mv);
        need("sigma_lp_mv", sigma_lp_mv);
        need("t_sq_fast_ns", t_sq_fast_ns);
        need("t_sq_lp_ns", t_sq_lp_ns);
        need("tau_fast_ns", tau_fast_ns);
        need("tau_lp_ns", tau_lp_ns);
        void'($value$plusargs("seed=%d", seed));
        nominal = $test$plusargs("nominal");

        // Seeded draws: cell current of each cell, offset of each column and mode.
        // $dist_normal returns integers, so it draws in millionths of a sigma.
        for (int index = 0; index < 256; index++)
            cell_draw[index] = nominal ? 1.0 : 1.0 + i_cell_sigma_pct / 100.0 * $dist_normal(seed, 0, 1000000) / 1.0e6;
        for (int column = 0; column < 4; column++) begin
            offset_mv[column]     = nominal ? 0.0 : sigma_lp_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
            offset_mv[4 + column] = nominal ? 0.0 : sigma_fast_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
        end
    end

    // Controller
    logic [3:0] row, col, din;
    logic       wlen, pre_b, wden, sae;

    kudsa13_ctrl u_ctrl (
        .clk  (CLK),
        .rst_n(RST_N),
        .ce   (CE),
        .we   (WE),
        .a    (A),
        .d    (D),
        .speed(SPEED),
        .stby (STBY),
        .row  (row),
        .col  (col),
        .wlen (wlen),
        .pre_b(pre_b),
        .wden (wden),
        .din  (din),
        .sae  (sae)
    );

    // Array: bit b of the word at row r and select s is cell r*16 + b*4 + s
    logic stored [0:255];

    function automatic int cell_index(input logic [3:0] r, input int b, input int s);
        return r * 16 + b * 4 + s;
    endfunction

    always @(wden, wlen, row, col, din)
        if (wden && wlen)
            for (int b = 0; b < 4; b++)
                for (int s = 0; s < 4; s++)
                    if (col[s]) stored[cell_index(row, b, s)] = din[b];

    // Usage rules: SPEED and STBY change only after a rising edge captured
    // CE low and CLK has fallen, and no access reaches the array in standby
    integer rule_violations = 0;
    logic   ce_captured;

    always @(posedge CLK) ce_captured = CE && RST_N;

    always @(SPEED, STBY)
        if (CLK === 1'b1 || ce_captured === 1'b1) begin
            rule_violations++;
            $display("kudsa13_model: SPEED or STBY changed during an access at %.3f ns", $realtime);
        end

    always @(posedge wlen)
        if (STBY !== 1'b0) begin
            rule_violations++;
            $display("kudsa13_model: array accessed in standby at %.3f ns", $realtime);
        end

    // Tail bias, settled BIAS_SETTLE_NS after power-up and after each SPEED or STBY change
    real t_bias_ready = BIAS_SETTLE_NS;

    always @(SPEED, STBY) t_bias_ready = $realtime + BIAS_SETTLE_NS;

    // Word line: wlen opens the addressed row t_wl_ns after the CLK rise
    real t_clk;

    always @(posedge CLK) t_clk = $realtime;

    function automatic real t_sae_ns(input logic mode);
        return mode ? t_sae_fast_ns : t_sae_lp_ns;
    endfunction

    // Split of one cell t_ns after the CLK rise, with its own draw
    function automatic real split_mv(input int index, input real t_ns);
        real volts;
        volts = i_cell_ua * (t_ns - t_wl_ns) / c_dl_ff;
        volts = volts < 0.0 ? 0.0 : volts > vdd_v ? vdd_v : volts;
        return 1000.0 * volts * cell_draw[index];
    endfunction

    // Pair and offset
    function automatic real margin_mv(input int index, input int column, input logic mode, input logic data);
        return split_mv(index, t_sae_ns(mode)) - offset_mv[4 * mode + column] * (data ? 1.0 : -1.0);
    endfunction

    function automatic real collector_mv(input real margin, input logic mode);
        return (mode ? gain_fast : gain_lp) * margin;
    endfunction

    // Latch and output: SAE to Q grows by tau for each factor e less margin.
    // A margin at or below zero reads the wrong bit, timed on its magnitude.
    function automatic real access_ns(input real margin, input logic mode);
        real size;
        size = margin < 0.0 ? -margin : margin;
        if (size < 1.0e-3) size = 1.0e-3;
        return t_sae_ns(mode) + (mode ? t_sq_fast_ns : t_sq_lp_ns) + (mode ? tau_fast_ns : tau_lp_ns) * $ln(40.0 / size);
    endfunction

    // Figures of the last read, for the testbenches
    real    read_split_mv [0:3];
    real    read_margin_mv [0:3];
    real    read_collector_mv [0:3];
    real    read_access_ns [0:3];
    integer decisions = 0;
    integer undefined_reads = 0;

    initial Q = Q_START;

    // The kit cells have no delay, so SAE rises with CLK and the model waits
    // out t_sae in the mode that the controller latched
    always @(posedge sae) begin : read
        logic mode;
        int   index;
        logic data;
        mode = u_ctrl.speed_q;
        #(t_sae_ns(mode));
        if (sae) begin
            decisions++;
            if (!(wlen && pre_b && $onehot(col) && !STBY && t_clk >= t_bias_ready)) begin
                undefined_reads++;
                $display("kudsa13_model: read at %.3f ns without a defined split (wlen %b pre_b %b col %b STBY %b, bias settles at %.3f ns)",
                         t_clk, wlen, pre_b, col, STBY, t_bias_ready);
                for (int b = 0; b < 4; b++) Q[b] <= #(access_ns(0.0, mode) - t_sae_ns(mode)) 1'bx;
            end else begin
                for (int b = 0; b < 4; b++) begin
                    index = cell_index(row, b, $clog2(col));
                    data  = stored[index];
                    read_split_mv[b]     = split_mv(index, t_sae_ns(mode));
                    read_margin_mv[b]    = margin_mv(index, b, mode, data);
                    read_collector_mv[b] = collector_mv(read_margin_mv[b], mode);
                    read_access_ns[b]    = access_ns(read_margin_mv[b], mode);
                    Q[b] <= #(t_clk + read_access_ns[b] - $realtime) (read_margin_mv[b] > 0.0 ? data : !data);
                end
            end
        end
    end

    // Read yield at k sigma: share of cells whose split at SAE exceeds k sigma of the offset
    function automatic real yield_pct(input logic mode, input real k);
        int passing = 0;
        for (int index = 0; index < 256; index++)
            if (split_mv(index, t_sae_ns(mode)) > k * (mode ? sigma_fast_mv : sigma_lp_mv)) passing++;
        return 100.0 * passing / 256.0;
    endfunction

endmodule
