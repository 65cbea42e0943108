// Sense-enable delay chain

module sae_chain (
    input  logic clk,
    input  logic speed,
    output logic release_tap,
    output logic sense_tap
);

    logic stage1, stage2, stage3, stage4;

    // The fast tap lands SAE about 0.6 ns after CLK at tt
    (* keep *) sg13g2_dlygate4sd3_1 u_delay1 (.A(clk),    .X(stage1));

    // Extra stages for the low-power tap
    (* keep *) sg13g2_dlygate4sd2_1 u_delay2 (.A(stage1), .X(stage2));
    (* keep *) sg13g2_dlygate4sd3_1 u_delay3 (.A(stage2), .X(stage3));
    (* keep *) sg13g2_dlygate4sd3_1 u_delay4 (.A(stage3), .X(stage4));

    // Branch for the delayed clock that reopens the input latches and
    // restarts precharge. It must outlast the word line's fall through the
    // decoder at every corner, about 0.6 ns at ss_cold, so it runs a stage
    // longer than the first tap.
    (* keep *) sg13g2_dlygate4sd1_1 u_release (.A(stage1), .X(release_tap));

    // Pick the tap
    (* keep *) sg13g2_mux2_1 u_tap (.A0(stage4), .A1(stage1), .S(speed), .X(sense_tap));

endmodule
