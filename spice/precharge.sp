* Line-pair precharge and equaliser

.subckt precharge bl blb pre_b vdd

* precharge 1.0/0.13, sized for the data line (about 45 fF), restores a
* written line within 10 mV in about 0.5 ns at ss_cold
xpre_bl bl pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xpre_blb blb pre_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* equaliser 0.5/0.13, evens out the pair while the precharge pulls up
xeq bl pre_b blb vdd sg13_lv_pmos w=0.5u l=0.13u

.ends
