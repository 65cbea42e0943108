column group write and read
.param vs={vdd}
.option klu

.include spice/array.sp

* supply
vdd vdd 0 {vs}

* array, all 16 columns
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14
+ bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 vdd 0 0 array

* row decoder
xdec row0 row1 row2 row3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

* column group 0: precharges, mux, data-line precharge, write driver
xpre0 bl0 blb0 pre_b vdd precharge
xpre1 bl1 blb1 pre_b vdd precharge
xpre2 bl2 blb2 pre_b vdd precharge
xpre3 bl3 blb3 pre_b vdd precharge
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 dl dlb sel0 sel1 sel2 sel3 vdd 0
+ column_mux
xpre_dl dl dlb pre_b vdd precharge
xwrite dl dlb din wden vdd 0 write_driver

* Hold the other twelve pairs with their own precharges, as their sense
* columns do in the macro, so the open row cannot disturb a floating line.
xpre4 bl4 blb4 pre_b vdd precharge
xpre5 bl5 blb5 pre_b vdd precharge
xpre6 bl6 blb6 pre_b vdd precharge
xpre7 bl7 blb7 pre_b vdd precharge
xpre8 bl8 blb8 pre_b vdd precharge
xpre9 bl9 blb9 pre_b vdd precharge
xpre10 bl10 blb10 pre_b vdd precharge
xpre11 bl11 blb11 pre_b vdd precharge
xpre12 bl12 blb12 pre_b vdd precharge
xpre13 bl13 blb13 pre_b vdd precharge
xpre14 bl14 blb14 pre_b vdd precharge
xpre15 bl15 blb15 pre_b vdd precharge

* sense amplifier stand-in, estimate: four base units a side
csa_dl dl 0 20f
csa_dlb dlb 0 20f

* data-line wire, estimate: 25 um at 0.2 fF/um
cwire_dl dl 0 5f
cwire_dlb dlb 0 5f

* read-current reference cell, storing 0 with its lines at VDD
vref_bl vdd ref_bl 0
xref ref_bl vdd vdd vdd 0 0 bitcell
.ic v(xref.q)=0 v(xref.qb)={vs}

* Controls, 1 kOhm source resistance and 50 ps edges. Cycles start
* (clock rise) at 1, 11, 21 and 31 ns: write 0 to row 6 column 1, write 1 to
* row 9 column 3, then read both. Address, select and data change in the low
* phase at 7, 17 and 27 ns; pre_b falls 0.4 ns after wlen.
vpre_b pre_b_src 0 pwl(0 0 1n 0 1.05n {vs} 6.5n {vs} 6.55n 0 11n 0 11.05n {vs}
+ 16.5n {vs} 16.55n 0 21n 0 21.05n {vs} 26.5n {vs} 26.55n 0 31n 0 31.05n {vs}
+ 36.5n {vs} 36.55n 0)
rpre_b pre_b_src pre_b 1k
vwlen wlen_src 0 pwl(0 0 1.1n 0 1.15n {vs} 6.1n {vs} 6.15n 0 11.1n 0 11.15n {vs}
+ 16.1n {vs} 16.15n 0 21.1n 0 21.15n {vs} 26.1n {vs} 26.15n 0 31.1n 0
+ 31.15n {vs} 36.1n {vs} 36.15n 0)
rwlen wlen_src wlen 1k
vwden wden_src 0 pwl(0 0 1.8n 0 1.85n {vs} 6.1n {vs} 6.15n 0 11.8n 0 11.85n {vs}
+ 16.1n {vs} 16.15n 0)
rwden wden_src wden 1k
vdin din_src 0 pwl(0 0 7n 0 7.05n {vs})
rdin din_src din 1k

* row 6 = 0110, row 9 = 1001
vrow0 row0_src 0 pwl(0 0 7n 0 7.05n {vs} 17n {vs} 17.05n 0 27n 0 27.05n {vs})
rrow0 row0_src row0 1k
vrow1 row1_src 0 pwl(0 {vs} 7n {vs} 7.05n 0 17n 0 17.05n {vs} 27n {vs} 27.05n 0)
rrow1 row1_src row1 1k
vrow2 row2_src 0 pwl(0 {vs} 7n {vs} 7.05n 0 17n 0 17.05n {vs} 27n {vs} 27.05n 0)
rrow2 row2_src row2 1k
vrow3 row3_src 0 pwl(0 0 7n 0 7.05n {vs} 17n {vs} 17.05n 0 27n 0 27.05n {vs})
rrow3 row3_src row3 1k

* column 1, then column 3
vsel1 sel1_src 0 pwl(0 {vs} 7n {vs} 7.05n 0 17n 0 17.05n {vs} 27n {vs} 27.05n 0)
rsel1 sel1_src sel1 1k
vsel3 sel3_src 0 pwl(0 0 7n 0 7.05n {vs} 17n {vs} 17.05n 0 27n 0 27.05n {vs})
rsel3 sel3_src sel3 1k
rsel0 sel0 0 1k
rsel2 sel2 0 1k

* Preset every cell to a checkerboard (q high where row + column is odd), so
* no cell starts at its metastable point.
.ic v(xarray.xr0c0.q)=0 v(xarray.xr0c0.qb)={vs} v(xarray.xr0c1.q)={vs} v(xarray.xr0c1.qb)=0
+ v(xarray.xr0c2.q)=0 v(xarray.xr0c2.qb)={vs} v(xarray.xr0c3.q)={vs} v(xarray.xr0c3.qb)=0
+ v(xarray.xr0c4.q)=0 v(xarray.xr0c4.qb)={vs} v(xarray.xr0c5.q)={vs} v(xarray.xr0c5.qb)=0
+ v(xarray.xr0c6.q)=0 v(xarray.xr0c6.qb)={vs} v(xarray.xr0c7.q)={vs} v(xarray.xr0c7.qb)=0
+ v(xarray.xr0c8.q)=0 v(xarray.xr0c8.qb)={vs} v(xarray.xr0c9.q)={vs} v(xarray.xr0c9.qb)=0
+ v(xarray.xr0c10.q)=0 v(xarray.xr0c10.qb)={vs} v(xarray.xr0c11.q)={vs} v(xarray.xr0c11.qb)=0
+ v(xarray.xr0c12.q)=0 v(xarray.xr0c12.qb)={vs} v(xarray.xr0c13.q)={vs} v(xarray.xr0c13.qb)=0
+ v(xarray.xr0c14.q)=0 v(xarray.xr0c14.qb)={vs} v(xarray.xr0c15.q)={vs} v(xarray.xr0c15.qb)=0
.ic v(xarray.xr1c0.q)={vs} v(xarray.xr1c0.qb)=0 v(xarray.xr1c1.q)=0 v(xarray.xr1c1.qb)={vs}
+ v(xarray.xr1c2.q)={vs} v(xarray.xr1c2.qb)=0 v(xarray.xr1c3.q)=0 v(xarray.xr1c3.qb)={vs}
+ v(xarray.xr1c4.q)={vs} v(xarray.xr1c4.qb)=0 v(xarray.xr1c5.q)=0 v(xarray.xr1c5.qb)={vs}
+ v(xarray.xr1c6.q)={vs} v(xarray.xr1c6.qb)=0 v(xarray.xr1c7.q)=0 v(xarray.xr1c7.qb)={vs}
+ v(xarray.xr1c8.q)={vs} v(xarray.xr1c8.qb)=0 v(xarray.xr1c9.q)=0 v(xarray.xr1c9.qb)={vs}
+ v(xarray.xr1c10.q)={vs} v(xarray.xr1c10.qb)=0 v(xarray.xr1c11.q)=0 v(xarray.xr1c11.qb)={vs}
+ v(xarray.xr1c12.q)={vs} v(xarray.xr1c12.qb)=0 v(xarray.xr1c13.q)=0 v(xarray.xr1c13.qb)={vs}
+ v(xarray.xr1c14.q)={vs} v(xarray.xr1c14.qb)=0 v(xarray.xr1c15.q)=0 v(xarray.xr1c15.qb)={vs}
.ic v(xarray.xr2c0.q)=0 v(xarray.xr2c0.qb)={vs} v(xarray.xr2c1.q)={vs} v(xarray.xr2c1.qb)=0
+ v(xarray.xr2c2.q)=0 v(xarray.xr2c2.qb)={vs} v(xarray.xr2c3.q)={vs} v(xarray.xr2c3.qb)=0
+ v(xarray.xr2c4.q)=0 v(xarray.xr2c4.qb)={vs} v(xarray.xr2c5.q)={vs} v(xarray.xr2c5.qb)=0
+ v(xarray.xr2c6.q)=0 v(xarray.xr2c6.qb)={vs} v(xarray.xr2c7.q)={vs} v(xarray.xr2c7.qb)=0
+ v(xarray.xr2c8.q)=0 v(xarray.xr2c8.qb)={vs} v(xarray.xr2c9.q)={vs} v(xarray.xr2c9.qb)=0
+ v(xarray.xr2c10.q)=0 v(xarray.xr2c10.qb)={vs} v(xarray.xr2c11.q)={vs} v(xarray.xr2c11.qb)=0
+ v(xarray.xr2c12.q)=0 v(xarray.xr2c12.qb)={vs} v(xarray.xr2c13.q)={vs} v(xarray.xr2c13.qb)=0
+ v(xarray.xr2c14.q)=0 v(xarray.xr2c14.qb)={vs} v(xarray.xr2c15.q)={vs} v(xarray.xr2c15.qb)=0
.ic v(xarray.xr3c0.q)={vs} v(xarray.xr3c0.qb)=0 v(xarray.xr3c1.q)=0 v(xarray.xr3c1.qb)={vs}
+ v(xarray.xr3c2.q)={vs} v(xarray.xr3c2.qb)=0 v(xarray.xr3c3.q)=0 v(xarray.xr3c3.qb)={vs}
+ v(xarray.xr3c4.q)={vs} v(xarray.xr3c4.qb)=0 v(xarray.xr3c5.q)=0 v(xarray.xr3c5.qb)={vs}
+ v(xarray.xr3c6.q)={vs} v(xarray.xr3c6.qb)=0 v(xarray.xr3c7.q)=0 v(xarray.xr3c7.qb)={vs}
+ v(xarray.xr3c8.q)={vs} v(xarray.xr3c8.qb)=0 v(xarray.xr3c9.q)=0 v(xarray.xr3c9.qb)={vs}
+ v(xarray.xr3c10.q)={vs} v(xarray.xr3c10.qb)=0 v(xarray.xr3c11.q)=0 v(xarray.xr3c11.qb)={vs}
+ v(xarray.xr3c12.q)={vs} v(xarray.xr3c12.qb)=0 v(xarray.xr3c13.q)=0 v(xarray.xr3c13.qb)={vs}
+ v(xarray.xr3c14.q)={vs} v(xarray.xr3c14.qb)=0 v(xarray.xr3c15.q)=0 v(xarray.xr3c15.qb)={vs}
.ic v(xarray.xr4c0.q)=0 v(xarray.xr4c0.qb)={vs} v(xarray.xr4c1.q)={vs} v(xarray.xr4c1.qb)=0
+ v(xarray.xr4c2.q)=0 v(xarray.xr4c2.qb)={vs} v(xarray.xr4c3.q)={vs} v(xarray.xr4c3.qb)=0
+ v(xarray.xr4c4.q)=0 v(xarray.xr4c4.qb)={vs} v(xarray.xr4c5.q)={vs} v(xarray.xr4c5.qb)=0
+ v(xarray.xr4c6.q)=0 v(xarray.xr4c6.qb)={vs} v(xarray.xr4c7.q)={vs} v(xarray.xr4c7.qb)=0
+ v(xarray.xr4c8.q)=0 v(xarray.xr4c8.qb)={vs} v(xarray.xr4c9.q)={vs} v(xarray.xr4c9.qb)=0
+ v(xarray.xr4c10.q)=0 v(xarray.xr4c10.qb)={vs} v(xarray.xr4c11.q)={vs} v(xarray.xr4c11.qb)=0
+ v(xarray.xr4c12.q)=0 v(xarray.xr4c12.qb)={vs} v(xarray.xr4c13.q)={vs} v(xarray.xr4c13.qb)=0
+ v(xarray.xr4c14.q)=0 v(xarray.xr4c14.qb)={vs} v(xarray.xr4c15.q)={vs} v(xarray.xr4c15.qb)=0
.ic v(xarray.xr5c0.q)={vs} v(xarray.xr5c0.qb)=0 v(xarray.xr5c1.q)=0 v(xarray.xr5c1.qb)={vs}
+ v(xarray.xr5c2.q)={vs} v(xarray.xr5c2.qb)=0 v(xarray.xr5c3.q)=0 v(xarray.xr5c3.qb)={vs}
+ v(xarray.xr5c4.q)={vs} v(xarray.xr5c4.qb)=0 v(xarray.xr5c5.q)=0 v(xarray.xr5c5.qb)={vs}
+ v(xarray.xr5c6.q)={vs} v(xarray.xr5c6.qb)=0 v(xarray.xr5c7.q)=0 v(xarray.xr5c7.qb)={vs}
+ v(xarray.xr5c8.q)={vs} v(xarray.xr5c8.qb)=0 v(xarray.xr5c9.q)=0 v(xarray.xr5c9.qb)={vs}
+ v(xarray.xr5c10.q)={vs} v(xarray.xr5c10.qb)=0 v(xarray.xr5c11.q)=0 v(xarray.xr5c11.qb)={vs}
+ v(xarray.xr5c12.q)={vs} v(xarray.xr5c12.qb)=0 v(xarray.xr5c13.q)=0 v(xarray.xr5c13.qb)={vs}
+ v(xarray.xr5c14.q)={vs} v(xarray.xr5c14.qb)=0 v(xarray.xr5c15.q)=0 v(xarray.xr5c15.qb)={vs}
.ic v(xarray.xr6c0.q)=0 v(xarray.xr6c0.qb)={vs} v(xarray.xr6c1.q)={vs} v(xarray.xr6c1.qb)=0
+ v(xarray.xr6c2.q)=0 v(xarray.xr6c2.qb)={vs} v(xarray.xr6c3.q)={vs} v(xarray.xr6c3.qb)=0
+ v(xarray.xr6c4.q)=0 v(xarray.xr6c4.qb)={vs} v(xarray.xr6c5.q)={vs} v(xarray.xr6c5.qb)=0
+ v(xarray.xr6c6.q)=0 v(xarray.xr6c6.qb)={vs} v(xarray.xr6c7.q)={vs} v(xarray.xr6c7.qb)=0
+ v(xarray.xr6c8.q)=0 v(xarray.xr6c8.qb)={vs} v(xarray.xr6c9.q)={vs} v(xarray.xr6c9.qb)=0
+ v(xarray.xr6c10.q)=0 v(xarray.xr6c10.qb)={vs} v(xarray.xr6c11.q)={vs} v(xarray.xr6c11.qb)=0
+ v(xarray.xr6c12.q)=0 v(xarray.xr6c12.qb)={vs} v(xarray.xr6c13.q)={vs} v(xarray.xr6c13.qb)=0
+ v(xarray.xr6c14.q)=0 v(xarray.xr6c14.qb)={vs} v(xarray.xr6c15.q)={vs} v(xarray.xr6c15.qb)=0
.ic v(xarray.xr7c0.q)={vs} v(xarray.xr7c0.qb)=0 v(xarray.xr7c1.q)=0 v(xarray.xr7c1.qb)={vs}
+ v(xarray.xr7c2.q)={vs} v(xarray.xr7c2.qb)=0 v(xarray.xr7c3.q)=0 v(xarray.xr7c3.qb)={vs}
+ v(xarray.xr7c4.q)={vs} v(xarray.xr7c4.qb)=0 v(xarray.xr7c5.q)=0 v(xarray.xr7c5.qb)={vs}
+ v(xarray.xr7c6.q)={vs} v(xarray.xr7c6.qb)=0 v(xarray.xr7c7.q)=0 v(xarray.xr7c7.qb)={vs}
+ v(xarray.xr7c8.q)={vs} v(xarray.xr7c8.qb)=0 v(xarray.xr7c9.q)=0 v(xarray.xr7c9.qb)={vs}
+ v(xarray.xr7c10.q)={vs} v(xarray.xr7c10.qb)=0 v(xarray.xr7c11.q)=0 v(xarray.xr7c11.qb)={vs}
+ v(xarray.xr7c12.q)={vs} v(xarray.xr7c12.qb)=0 v(xarray.xr7c13.q)=0 v(xarray.xr7c13.qb)={vs}
+ v(xarray.xr7c14.q)={vs} v(xarray.xr7c14.qb)=0 v(xarray.xr7c15.q)=0 v(xarray.xr7c15.qb)={vs}
.ic v(xarray.xr8c0.q)=0 v(xarray.xr8c0.qb)={vs} v(xarray.xr8c1.q)={vs} v(xarray.xr8c1.qb)=0
+ v(xarray.xr8c2.q)=0 v(xarray.xr8c2.qb)={vs} v(xarray.xr8c3.q)={vs} v(xarray.xr8c3.qb)=0
+ v(xarray.xr8c4.q)=0 v(xarray.xr8c4.qb)={vs} v(xarray.xr8c5.q)={vs} v(xarray.xr8c5.qb)=0
+ v(xarray.xr8c6.q)=0 v(xarray.xr8c6.qb)={vs} v(xarray.xr8c7.q)={vs} v(xarray.xr8c7.qb)=0
+ v(xarray.xr8c8.q)=0 v(xarray.xr8c8.qb)={vs} v(xarray.xr8c9.q)={vs} v(xarray.xr8c9.qb)=0
+ v(xarray.xr8c10.q)=0 v(xarray.xr8c10.qb)={vs} v(xarray.xr8c11.q)={vs} v(xarray.xr8c11.qb)=0
+ v(xarray.xr8c12.q)=0 v(xarray.xr8c12.qb)={vs} v(xarray.xr8c13.q)={vs} v(xarray.xr8c13.qb)=0
+ v(xarray.xr8c14.q)=0 v(xarray.xr8c14.qb)={vs} v(xarray.xr8c15.q)={vs} v(xarray.xr8c15.qb)=0
.ic v(xarray.xr9c0.q)={vs} v(xarray.xr9c0.qb)=0 v(xarray.xr9c1.q)=0 v(xarray.xr9c1.qb)={vs}
+ v(xarray.xr9c2.q)={vs} v(xarray.xr9c2.qb)=0 v(xarray.xr9c3.q)=0 v(xarray.xr9c3.qb)={vs}
+ v(xarray.xr9c4.q)={vs} v(xarray.xr9c4.qb)=0 v(xarray.xr9c5.q)=0 v(xarray.xr9c5.qb)={vs}
+ v(xarray.xr9c6.q)={vs} v(xarray.xr9c6.qb)=0 v(xarray.xr9c7.q)=0 v(xarray.xr9c7.qb)={vs}
+ v(xarray.xr9c8.q)={vs} v(xarray.xr9c8.qb)=0 v(xarray.xr9c9.q)=0 v(xarray.xr9c9.qb)={vs}
+ v(xarray.xr9c10.q)={vs} v(xarray.xr9c10.qb)=0 v(xarray.xr9c11.q)=0 v(xarray.xr9c11.qb)={vs}
+ v(xarray.xr9c12.q)={vs} v(xarray.xr9c12.qb)=0 v(xarray.xr9c13.q)=0 v(xarray.xr9c13.qb)={vs}
+ v(xarray.xr9c14.q)={vs} v(xarray.xr9c14.qb)=0 v(xarray.xr9c15.q)=0 v(xarray.xr9c15.qb)={vs}
.ic v(xarray.xr10c0.q)=0 v(xarray.xr10c0.qb)={vs} v(xarray.xr10c1.q)={vs} v(xarray.xr10c1.qb)=0
+ v(xarray.xr10c2.q)=0 v(xarray.xr10c2.qb)={vs} v(xarray.xr10c3.q)={vs} v(xarray.xr10c3.qb)=0
+ v(xarray.xr10c4.q)=0 v(xarray.xr10c4.qb)={vs} v(xarray.xr10c5.q)={vs} v(xarray.xr10c5.qb)=0
+ v(xarray.xr10c6.q)=0 v(xarray.xr10c6.qb)={vs} v(xarray.xr10c7.q)={vs} v(xarray.xr10c7.qb)=0
+ v(xarray.xr10c8.q)=0 v(xarray.xr10c8.qb)={vs} v(xarray.xr10c9.q)={vs} v(xarray.xr10c9.qb)=0
+ v(xarray.xr10c10.q)=0 v(xarray.xr10c10.qb)={vs} v(xarray.xr10c11.q)={vs} v(xarray.xr10c11.qb)=0
+ v(xarray.xr10c12.q)=0 v(xarray.xr10c12.qb)={vs} v(xarray.xr10c13.q)={vs} v(xarray.xr10c13.qb)=0
+ v(xarray.xr10c14.q)=0 v(xarray.xr10c14.qb)={vs} v(xarray.xr10c15.q)={vs} v(xarray.xr10c15.qb)=0
.ic v(xarray.xr11c0.q)={vs} v(xarray.xr11c0.qb)=0 v(xarray.xr11c1.q)=0 v(xarray.xr11c1.qb)={vs}
+ v(xarray.xr11c2.q)={vs} v(xarray.xr11c2.qb)=0 v(xarray.xr11c3.q)=0 v(xarray.xr11c3.qb)={vs}
+ v(xarray.xr11c4.q)={vs} v(xarray.xr11c4.qb)=0 v(xarray.xr11c5.q)=0 v(xarray.xr11c5.qb)={vs}
+ v(xarray.xr11c6.q)={vs} v(xarray.xr11c6.qb)=0 v(xarray.xr11c7.q)=0 v(xarray.xr11c7.qb)={vs}
+ v(xarray.xr11c8.q)={vs} v(xarray.xr11c8.qb)=0 v(xarray.xr11c9.q)=0 v(xarray.xr11c9.qb)={vs}
+ v(xarray.xr11c10.q)={vs} v(xarray.xr11c10.qb)=0 v(xarray.xr11c11.q)=0 v(xarray.xr11c11.qb)={vs}
+ v(xarray.xr11c12.q)={vs} v(xarray.xr11c12.qb)=0 v(xarray.xr11c13.q)=0 v(xarray.xr11c13.qb)={vs}
+ v(xarray.xr11c14.q)={vs} v(xarray.xr11c14.qb)=0 v(xarray.xr11c15.q)=0 v(xarray.xr11c15.qb)={vs}
.ic v(xarray.xr12c0.q)=0 v(xarray.xr12c0.qb)={vs} v(xarray.xr12c1.q)={vs} v(xarray.xr12c1.qb)=0
+ v(xarray.xr12c2.q)=0 v(xarray.xr12c2.qb)={vs} v(xarray.xr12c3.q)={vs} v(xarray.xr12c3.qb)=0
+ v(xarray.xr12c4.q)=0 v(xarray.xr12c4.qb)={vs} v(xarray.xr12c5.q)={vs} v(xarray.xr12c5.qb)=0
+ v(xarray.xr12c6.q)=0 v(xarray.xr12c6.qb)={vs} v(xarray.xr12c7.q)={vs} v(xarray.xr12c7.qb)=0
+ v(xarray.xr12c8.q)=0 v(xarray.xr12c8.qb)={vs} v(xarray.xr12c9.q)={vs} v(xarray.xr12c9.qb)=0
+ v(xarray.xr12c10.q)=0 v(xarray.xr12c10.qb)={vs} v(xarray.xr12c11.q)={vs} v(xarray.xr12c11.qb)=0
+ v(xarray.xr12c12.q)=0 v(xarray.xr12c12.qb)={vs} v(xarray.xr12c13.q)={vs} v(xarray.xr12c13.qb)=0
+ v(xarray.xr12c14.q)=0 v(xarray.xr12c14.qb)={vs} v(xarray.xr12c15.q)={vs} v(xarray.xr12c15.qb)=0
.ic v(xarray.xr13c0.q)={vs} v(xarray.xr13c0.qb)=0 v(xarray.xr13c1.q)=0 v(xarray.xr13c1.qb)={vs}
+ v(xarray.xr13c2.q)={vs} v(xarray.xr13c2.qb)=0 v(xarray.xr13c3.q)=0 v(xarray.xr13c3.qb)={vs}
+ v(xarray.xr13c4.q)={vs} v(xarray.xr13c4.qb)=0 v(xarray.xr13c5.q)=0 v(xarray.xr13c5.qb)={vs}
+ v(xarray.xr13c6.q)={vs} v(xarray.xr13c6.qb)=0 v(xarray.xr13c7.q)=0 v(xarray.xr13c7.qb)={vs}
+ v(xarray.xr13c8.q)={vs} v(xarray.xr13c8.qb)=0 v(xarray.xr13c9.q)=0 v(xarray.xr13c9.qb)={vs}
+ v(xarray.xr13c10.q)={vs} v(xarray.xr13c10.qb)=0 v(xarray.xr13c11.q)=0 v(xarray.xr13c11.qb)={vs}
+ v(xarray.xr13c12.q)={vs} v(xarray.xr13c12.qb)=0 v(xarray.xr13c13.q)=0 v(xarray.xr13c13.qb)={vs}
+ v(xarray.xr13c14.q)={vs} v(xarray.xr13c14.qb)=0 v(xarray.xr13c15.q)=0 v(xarray.xr13c15.qb)={vs}
.ic v(xarray.xr14c0.q)=0 v(xarray.xr14c0.qb)={vs} v(xarray.xr14c1.q)={vs} v(xarray.xr14c1.qb)=0
+ v(xarray.xr14c2.q)=0 v(xarray.xr14c2.qb)={vs} v(xarray.xr14c3.q)={vs} v(xarray.xr14c3.qb)=0
+ v(xarray.xr14c4.q)=0 v(xarray.xr14c4.qb)={vs} v(xarray.xr14c5.q)={vs} v(xarray.xr14c5.qb)=0
+ v(xarray.xr14c6.q)=0 v(xarray.xr14c6.qb)={vs} v(xarray.xr14c7.q)={vs} v(xarray.xr14c7.qb)=0
+ v(xarray.xr14c8.q)=0 v(xarray.xr14c8.qb)={vs} v(xarray.xr14c9.q)={vs} v(xarray.xr14c9.qb)=0
+ v(xarray.xr14c10.q)=0 v(xarray.xr14c10.qb)={vs} v(xarray.xr14c11.q)={vs} v(xarray.xr14c11.qb)=0
+ v(xarray.xr14c12.q)=0 v(xarray.xr14c12.qb)={vs} v(xarray.xr14c13.q)={vs} v(xarray.xr14c13.qb)=0
+ v(xarray.xr14c14.q)=0 v(xarray.xr14c14.qb)={vs} v(xarray.xr14c15.q)={vs} v(xarray.xr14c15.qb)=0
.ic v(xarray.xr15c0.q)={vs} v(xarray.xr15c0.qb)=0 v(xarray.xr15c1.q)=0 v(xarray.xr15c1.qb)={vs}
+ v(xarray.xr15c2.q)={vs} v(xarray.xr15c2.qb)=0 v(xarray.xr15c3.q)=0 v(xarray.xr15c3.qb)={vs}
+ v(xarray.xr15c4.q)={vs} v(xarray.xr15c4.qb)=0 v(xarray.xr15c5.q)=0 v(xarray.xr15c5.qb)={vs}
+ v(xarray.xr15c6.q)={vs} v(xarray.xr15c6.qb)=0 v(xarray.xr15c7.q)=0 v(xarray.xr15c7.qb)={vs}
+ v(xarray.xr15c8.q)={vs} v(xarray.xr15c8.qb)=0 v(xarray.xr15c9.q)=0 v(xarray.xr15c9.qb)={vs}
+ v(xarray.xr15c10.q)={vs} v(xarray.xr15c10.qb)=0 v(xarray.xr15c11.q)=0 v(xarray.xr15c11.qb)={vs}
+ v(xarray.xr15c12.q)={vs} v(xarray.xr15c12.qb)=0 v(xarray.xr15c13.q)=0 v(xarray.xr15c13.qb)={vs}
+ v(xarray.xr15c14.q)={vs} v(xarray.xr15c14.qb)=0 v(xarray.xr15c15.q)=0 v(xarray.xr15c15.qb)={vs}

.control
set num_threads=1

* save what the figures read
save v(vdd) v(wlen) v(wden) v(pre_b) v(wl6) v(wl9) v(dl) v(dlb) v(bl1) v(blb3)
+ v(xarray.xr6c1.qb) v(xarray.xr9c3.q) i(vref_bl)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save v(xarray.xr6c{$c}.q) v(xarray.xr9c{$c}.q)
end
tran 0.5n 37n

let vh = v(vdd)[0] / 2
let v90 = v(vdd)[0] * 0.9
let vrestored = v(vdd)[0] - 0.01
let vsplit_0 = v(dlb) - v(dl)
let vsplit_1 = v(dl) - v(dlb)

* word-line delay on both reads
meas tran en_a when v(wlen)=$&vh rise=1 td=20n
meas tran wl_a when v(wl6)=$&vh rise=1 td=20n
meas tran en_b when v(wlen)=$&vh rise=1 td=30n
meas tran wl_b when v(wl9)=$&vh rise=1 td=30n
let wl_delay = wl_a - en_a
if wl_b - en_b > wl_delay
  let wl_delay = wl_b - en_b
end

* split 150 ps after the word line, signed by the stored data
let t_a = wl_a + 150p
let t_b = wl_b + 150p
meas tran split_a find vsplit_0 at=$&t_a
meas tran split_b find vsplit_1 at=$&t_b
let split_min = split_a
if split_b < split_min
  let split_min = split_b
end

* write time, wden to the rising cell node at 90 %
meas tran wden_a when v(wden)=$&vh rise=1 td=0
meas tran cell_a when v(xarray.xr6c1.qb)=$&v90 rise=1 td=1n
meas tran wden_b when v(wden)=$&vh rise=1 td=10n
meas tran cell_b when v(xarray.xr9c3.q)=$&v90 rise=1 td=11n
let write_time = cell_a - wden_a
if cell_b - wden_b > write_time
  let write_time = cell_b - wden_b
end

* restore after each write, pre_b to the written lines within 10 mV of VDD
meas tran restart_a when v(pre_b)=$&vh fall=1 td=6n
meas tran dl_a when v(dl)=$&vrestored rise=1 td=6n
meas tran bl_a when v(bl1)=$&vrestored rise=1 td=6n
meas tran restart_b when v(pre_b)=$&vh fall=1 td=16n
meas tran dl_b when v(dlb)=$&vrestored rise=1 td=16n
meas tran bl_b when v(blb3)=$&vrestored rise=1 td=16n
let restore_time = dl_a - restart_a
if bl_a - restart_a > restore_time
  let restore_time = bl_a - restart_a
end
if dl_b - restart_b > restore_time
  let restore_time = dl_b - restart_b
end
if bl_b - restart_b > restore_time
  let restore_time = bl_b - restart_b
end

* read current of the reference cell
meas tran iref find i(vref_bl) at=36n

* Check both accessed rows at the end: the written cells hold their new data
* and the half-selected ones keep the checkerboard.
let last = length(time) - 1
let errors = 0
foreach c 3 5 7 9 11 13 15
  let qend = v(xarray.xr6c{$c}.q)[last]
  if qend < vh
    let errors = errors + 1
  end
end
foreach c 0 1 2 4 6 8 10 12 14
  let qend = v(xarray.xr6c{$c}.q)[last]
  if qend > vh
    let errors = errors + 1
  end
end
foreach c 0 2 3 4 6 8 10 12 14
  let qend = v(xarray.xr9c{$c}.q)[last]
  if qend < vh
    let errors = errors + 1
  end
end
foreach c 1 5 7 9 11 13 15
  let qend = v(xarray.xr9c{$c}.q)[last]
  if qend > vh
    let errors = errors + 1
  end
end

* report
let split_mv = split_min * 1000
let icell_ua = iref * 1e6
let write_ns = write_time * 1e9
let wl_ns = wl_delay * 1e9
let restore_ns = restore_time * 1e9
echo "split_mv = $&split_mv"
echo "icell_ua = $&icell_ua"
echo "write_ns = $&write_ns"
echo "wl_ns = $&wl_ns"
echo "restore_ns = $&restore_ns"
echo "cell_errors = $&errors"
.endc

.end
