* kudsa13 macro under test, with its output loads

.include spice/array.sp
.include spice/sense_column.sp
.include build/ctrl/kudsa13_ctrl_routed.sp
.include spice/kudsa13.sp

* macro supply, apart from the input drivers and output loads
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
xdut clk rst_n ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 speed stby q0 q1 q2 q3 vdd 0 kudsa13

* each Q into a kit flop's D pin plus 10 fF of wire (estimate)
xload0 load0 loadb0 0 q0 vdrive vdrive 0 sg13g2_dfrbp_1
xload1 load1 loadb1 0 q1 vdrive vdrive 0 sg13g2_dfrbp_1
xload2 load2 loadb2 0 q2 vdrive vdrive 0 sg13g2_dfrbp_1
xload3 load3 loadb3 0 q3 vdrive vdrive 0 sg13g2_dfrbp_1
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
