* Row decoder and word-line drivers

.subckt row_decoder row0 row1 row2 row3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* The decoder sits in standby for most of its life with wlen low, so every P
* that is off then has L = 0.2 um, and gates outside the wlen path are minimum.

* address complements, 0.4/0.2 P, 0.3/0.13 N, off the wlen path
xrow0_p row0_b row0 vdd vdd sg13_lv_pmos w=0.4u l=0.2u
xrow0_n row0_b row0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrow1_p row1_b row1 vdd vdd sg13_lv_pmos w=0.4u l=0.2u
xrow1_n row1_b row1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrow2_p row2_b row2 vdd vdd sg13_lv_pmos w=0.4u l=0.2u
xrow2_n row2_b row2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xrow3_p row3_b row3 vdd vdd sg13_lv_pmos w=0.4u l=0.2u
xrow3_n row3_b row3 vss vss sg13_lv_nmos w=0.3u l=0.13u

* low predecoder NAND3, wlen nearest the output
* 1.5/0.13 P on wlen for the word-line fall, 0.3/0.2 P on the rows,
* 2.5/0.13 N, a stack of three for the word-line rise
xla0_pw pa0_b wlen vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xla0_p1 pa0_b row1_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xla0_p0 pa0_b row0_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xla0_nw pa0_b wlen pa0_m1 vss sg13_lv_nmos w=2.5u l=0.13u
xla0_n1 pa0_m1 row1_b pa0_m0 vss sg13_lv_nmos w=2.5u l=0.13u
xla0_n0 pa0_m0 row0_b vss vss sg13_lv_nmos w=2.5u l=0.13u
xla1_pw pa1_b wlen vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xla1_p1 pa1_b row1_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xla1_p0 pa1_b row0 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xla1_nw pa1_b wlen pa1_m1 vss sg13_lv_nmos w=2.5u l=0.13u
xla1_n1 pa1_m1 row1_b pa1_m0 vss sg13_lv_nmos w=2.5u l=0.13u
xla1_n0 pa1_m0 row0 vss vss sg13_lv_nmos w=2.5u l=0.13u
xla2_pw pa2_b wlen vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xla2_p1 pa2_b row1 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xla2_p0 pa2_b row0_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xla2_nw pa2_b wlen pa2_m1 vss sg13_lv_nmos w=2.5u l=0.13u
xla2_n1 pa2_m1 row1 pa2_m0 vss sg13_lv_nmos w=2.5u l=0.13u
xla2_n0 pa2_m0 row0_b vss vss sg13_lv_nmos w=2.5u l=0.13u
xla3_pw pa3_b wlen vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xla3_p1 pa3_b row1 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xla3_p0 pa3_b row0 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xla3_nw pa3_b wlen pa3_m1 vss sg13_lv_nmos w=2.5u l=0.13u
xla3_n1 pa3_m1 row1 pa3_m0 vss sg13_lv_nmos w=2.5u l=0.13u
xla3_n0 pa3_m0 row0 vss vss sg13_lv_nmos w=2.5u l=0.13u

* low predecode drivers, 5/0.2 P, 1.5/0.13 N, four row NAND2 and 40 um of wire
xld0_p pa0 pa0_b vdd vdd sg13_lv_pmos w=5u l=0.2u
xld0_n pa0 pa0_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xld1_p pa1 pa1_b vdd vdd sg13_lv_pmos w=5u l=0.2u
xld1_n pa1 pa1_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xld2_p pa2 pa2_b vdd vdd sg13_lv_pmos w=5u l=0.2u
xld2_n pa2 pa2_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xld3_p pa3 pa3_b vdd vdd sg13_lv_pmos w=5u l=0.2u
xld3_n pa3 pa3_b vss vss sg13_lv_nmos w=1.5u l=0.13u

* high predecoder NAND2, 0.3/0.2 P, 0.4/0.13 N, settles in the low phase
xha0_p3 pb0_b row3_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xha0_p2 pb0_b row2_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xha0_n3 pb0_b row3_b pb0_m vss sg13_lv_nmos w=0.4u l=0.13u
xha0_n2 pb0_m row2_b vss vss sg13_lv_nmos w=0.4u l=0.13u
xha1_p3 pb1_b row3_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xha1_p2 pb1_b row2 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xha1_n3 pb1_b row3_b pb1_m vss sg13_lv_nmos w=0.4u l=0.13u
xha1_n2 pb1_m row2 vss vss sg13_lv_nmos w=0.4u l=0.13u
xha2_p3 pb2_b row3 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xha2_p2 pb2_b row2_b vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xha2_n3 pb2_b row3 pb2_m vss sg13_lv_nmos w=0.4u l=0.13u
xha2_n2 pb2_m row2_b vss vss sg13_lv_nmos w=0.4u l=0.13u
xha3_p3 pb3_b row3 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xha3_p2 pb3_b row2 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xha3_n3 pb3_b row3 pb3_m vss sg13_lv_nmos w=0.4u l=0.13u
xha3_n2 pb3_m row2 vss vss sg13_lv_nmos w=0.4u l=0.13u

* high predecode drivers, 0.5/0.2 P, 0.3/0.13 N, settle in the low phase
xhd0_p pb0 pb0_b vdd vdd sg13_lv_pmos w=0.5u l=0.2u
xhd0_n pb0 pb0_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xhd1_p pb1 pb1_b vdd vdd sg13_lv_pmos w=0.5u l=0.2u
xhd1_n pb1 pb1_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xhd2_p pb2 pb2_b vdd vdd sg13_lv_pmos w=0.5u l=0.2u
xhd2_n pb2 pb2_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xhd3_p pb3 pb3_b vdd vdd sg13_lv_pmos w=0.5u l=0.2u
xhd3_n pb3 pb3_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* predecode wire, estimate: 40 um at 0.2 fF/um along the rows
cpa0 pa0 vss 8f
cpa1 pa1 vss 8f
cpa2 pa2 vss 8f
cpa3 pa3 vss 8f
cpb0 pb0 vss 8f
cpb1 pb1 vss 8f
cpb2 pb2 vss 8f
cpb3 pb3 vss 8f

* row NAND2, pa nearest the output since it arrives last
* 1/0.13 P on pa for the word-line fall, 0.3/0.2 P on pb,
* 2/0.13 N, a stack of two for the word-line rise
xwn0_pa wl0_b pa0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn0_pb wl0_b pb0 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xwn0_na wl0_b pa0 wl0_m vss sg13_lv_nmos w=2u l=0.13u
xwn0_nb wl0_m pb0 vss vss sg13_lv_nmos w=2u l=0.13u
xwn1_pa wl1_b pa1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn1_pb wl1_b pb0 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xwn1_na wl1_b pa1 wl1_m vss sg13_lv_nmos w=2u l=0.13u
xwn1_nb wl1_m pb0 vss vss sg13_lv_nmos w=2u l=0.13u
xwn2_pa wl2_b pa2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn2_pb wl2_b pb0 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xwn2_na wl2_b pa2 wl2_m vss sg13_lv_nmos w=2u l=0.13u
xwn2_nb wl2_m pb0 vss vss sg13_lv_nmos w=2u l=0.13u
xwn3_pa wl3_b pa3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn3_pb wl3_b pb0 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xwn3_na wl3_b pa3 wl3_m vss sg13_lv_nmos w=2u l=0.13u
xwn3_nb wl3_m pb0 vss vss sg13_lv_nmos w=2u l=0.13u
xwn4_pa wl4_b pa0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn4_pb wl4_b pb1 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xwn4_na wl4_b pa0 wl4_m vss sg13_lv_nmos w=2u l=0.13u
xwn4_nb wl4_m pb1 vss vss sg13_lv_nmos w=2u l=0.13u
xwn5_pa wl5_b pa1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn5_pb wl5_b pb1 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xwn5_na wl5_b pa1 wl5_m vss sg13_lv_nmos w=2u l=0.13u
xwn5_nb wl5_m pb1 vss vss sg13_lv_nmos w=2u l=0.13u
xwn6_pa wl6_b pa2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn6_pb wl6_b pb1 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xwn6_na wl6_b pa2 wl6_m vss sg13_lv_nmos w=2u l=0.13u
xwn6_nb wl6_m pb1 vss vss sg13_lv_nmos w=2u l=0.13u
xwn7_pa wl7_b pa3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn7_pb wl7_b pb1 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xwn7_na wl7_b pa3 wl7_m vss sg13_lv_nmos w=2u l=0.13u
xwn7_nb wl7_m pb1 vss vss sg13_lv_nmos w=2u l=0.13u
xwn8_pa wl8_b pa0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn8_pb wl8_b pb2 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xwn8_na wl8_b pa0 wl8_m vss sg13_lv_nmos w=2u l=0.13u
xwn8_nb wl8_m pb2 vss vss sg13_lv_nmos w=2u l=0.13u
xwn9_pa wl9_b pa1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn9_pb wl9_b pb2 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xwn9_na wl9_b pa1 wl9_m vss sg13_lv_nmos w=2u l=0.13u
xwn9_nb wl9_m pb2 vss vss sg13_lv_nmos w=2u l=0.13u
xwn10_pa wl10_b pa2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn10_pb wl10_b pb2 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xwn10_na wl10_b pa2 wl10_m vss sg13_lv_nmos w=2u l=0.13u
xwn10_nb wl10_m pb2 vss vss sg13_lv_nmos w=2u l=0.13u
xwn11_pa wl11_b pa3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn11_pb wl11_b pb2 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xwn11_na wl11_b pa3 wl11_m vss sg13_lv_nmos w=2u l=0.13u
xwn11_nb wl11_m pb2 vss vss sg13_lv_nmos w=2u l=0.13u
xwn12_pa wl12_b pa0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn12_pb wl12_b pb3 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xwn12_na wl12_b pa0 wl12_m vss sg13_lv_nmos w=2u l=0.13u
xwn12_nb wl12_m pb3 vss vss sg13_lv_nmos w=2u l=0.13u
xwn13_pa wl13_b pa1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn13_pb wl13_b pb3 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xwn13_na wl13_b pa1 wl13_m vss sg13_lv_nmos w=2u l=0.13u
xwn13_nb wl13_m pb3 vss vss sg13_lv_nmos w=2u l=0.13u
xwn14_pa wl14_b pa2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn14_pb wl14_b pb3 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xwn14_na wl14_b pa2 wl14_m vss sg13_lv_nmos w=2u l=0.13u
xwn14_nb wl14_m pb3 vss vss sg13_lv_nmos w=2u l=0.13u
xwn15_pa wl15_b pa3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xwn15_pb wl15_b pb3 vdd vdd sg13_lv_pmos w=0.3u l=0.2u
xwn15_na wl15_b pa3 wl15_m vss sg13_lv_nmos w=2u l=0.13u
xwn15_nb wl15_m pb3 vss vss sg13_lv_nmos w=2u l=0.13u

* word-line drivers, 4/0.2 P, 1.5/0.13 N, 32 access gates and 48 um of wire
xwd0_p wl0 wl0_b vdd vdd sg13_lv_pmos w=4u l=0.2u
xwd0_n wl0 wl0_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xwd1_p wl1 wl1_b vdd vdd sg13_lv_pmos w=4u l=0.2u
xwd1_n wl1 wl1_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xwd2_p wl2 wl2_b vdd vdd sg13_lv_pmos w=4u l=0.2u
xwd2_n wl2 wl2_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xwd3_p wl3 wl3_b vdd vdd sg13_lv_pmos w=4u l=0.2u
xwd3_n wl3 wl3_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xwd4_p wl4 wl4_b vdd vdd sg13_lv_pmos w=4u l=0.2u
xwd4_n wl4 wl4_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xwd5_p wl5 wl5_b vdd vdd sg13_lv_pmos w=4u l=0.2u
xwd5_n wl5 wl5_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xwd6_p wl6 wl6_b vdd vdd sg13_lv_pmos w=4u l=0.2u
xwd6_n wl6 wl6_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xwd7_p wl7 wl7_b vdd vdd sg13_lv_pmos w=4u l=0.2u
xwd7_n wl7 wl7_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xwd8_p wl8 wl8_b vdd vdd sg13_lv_pmos w=4u l=0.2u
xwd8_n wl8 wl8_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xwd9_p wl9 wl9_b vdd vdd sg13_lv_pmos w=4u l=0.2u
xwd9_n wl9 wl9_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xwd10_p wl10 wl10_b vdd vdd sg13_lv_pmos w=4u l=0.2u
xwd10_n wl10 wl10_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xwd11_p wl11 wl11_b vdd vdd sg13_lv_pmos w=4u l=0.2u
xwd11_n wl11 wl11_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xwd12_p wl12 wl12_b vdd vdd sg13_lv_pmos w=4u l=0.2u
xwd12_n wl12 wl12_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xwd13_p wl13 wl13_b vdd vdd sg13_lv_pmos w=4u l=0.2u
xwd13_n wl13 wl13_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xwd14_p wl14 wl14_b vdd vdd sg13_lv_pmos w=4u l=0.2u
xwd14_n wl14 wl14_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xwd15_p wl15 wl15_b vdd vdd sg13_lv_pmos w=4u l=0.2u
xwd15_n wl15 wl15_b vss vss sg13_lv_nmos w=1.5u l=0.13u

.ends
