* Sense column

.subckt sense_column bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_b sel0 sel1 sel2 sel3 din wden sae speed bias q vdd vss

* bit-line precharge
xpre0 bl0 blb0 pre_b vdd precharge
xpre1 bl1 blb1 pre_b vdd precharge
xpre2 bl2 blb2 pre_b vdd precharge
xpre3 bl3 blb3 pre_b vdd precharge

* data lines
xpredl dl dlb pre_b vdd precharge
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 dl dlb sel0 sel1 sel2 sel3 vdd vss column_mux
xwrite dl dlb din wden vdd vss write_driver

* sensing
xsense dl dlb sae speed bias out outb vdd vss sense_amp
xout out outb q vdd vss output_latch

.ends sense_column
