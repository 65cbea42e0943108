* 4:1 column mux

.subckt column_mux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 dl dlb sel0 sel1 sel2 sel3
+ vdd vss

* select complements
* 0.6/0.13 P, 0.3/0.13 N, two pass gates each
xinv0_p sel0_b sel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinv0_n sel0_b sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv1_p sel1_b sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinv1_n sel1_b sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv2_p sel2_b sel2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinv2_n sel2_b sel2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv3_p sel3_b sel3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinv3_n sel3_b sel3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* pass gates
* P 1.5/0.13 carries the read near VDD. A wider P adds more drain to the data
* line than it takes off the lag behind the bit line (split at ss_cold falls
* from 58 to 56 mV at 2.5 um).
* N 0.4/0.13 carries the write low
xbl0_p bl0 sel0_b dl vdd sg13_lv_pmos w=1.5u l=0.13u
xbl0_n bl0 sel0 dl vss sg13_lv_nmos w=0.4u l=0.13u
xblb0_p blb0 sel0_b dlb vdd sg13_lv_pmos w=1.5u l=0.13u
xblb0_n blb0 sel0 dlb vss sg13_lv_nmos w=0.4u l=0.13u
xbl1_p bl1 sel1_b dl vdd sg13_lv_pmos w=1.5u l=0.13u
xbl1_n bl1 sel1 dl vss sg13_lv_nmos w=0.4u l=0.13u
xblb1_p blb1 sel1_b dlb vdd sg13_lv_pmos w=1.5u l=0.13u
xblb1_n blb1 sel1 dlb vss sg13_lv_nmos w=0.4u l=0.13u
xbl2_p bl2 sel2_b dl vdd sg13_lv_pmos w=1.5u l=0.13u
xbl2_n bl2 sel2 dl vss sg13_lv_nmos w=0.4u l=0.13u
xblb2_p blb2 sel2_b dlb vdd sg13_lv_pmos w=1.5u l=0.13u
xblb2_n blb2 sel2 dlb vss sg13_lv_nmos w=0.4u l=0.13u
xbl3_p bl3 sel3_b dl vdd sg13_lv_pmos w=1.5u l=0.13u
xbl3_n bl3 sel3 dl vss sg13_lv_nmos w=0.4u l=0.13u
xblb3_p blb3 sel3_b dlb vdd sg13_lv_pmos w=1.5u l=0.13u
xblb3_n blb3 sel3 dlb vss sg13_lv_nmos w=0.4u l=0.13u

.ends
