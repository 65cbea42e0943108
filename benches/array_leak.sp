array standby leakage
.param vs={vdd}
.option klu

.include spice/array.sp

* supplies: array, periphery
varray vdd_array 0 {vs}
vdd vdd 0 {vs}

* array, bit lines through current probes
xarray abl0 ablb0 abl1 ablb1 abl2 ablb2 abl3 ablb3 abl4 ablb4 abl5 ablb5 abl6
+ ablb6 abl7 ablb7 abl8 ablb8 abl9 ablb9 abl10 ablb10 abl11 ablb11 abl12
+ ablb12 abl13 ablb13 abl14 ablb14 abl15 ablb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6
+ wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_array 0 0 array

* bit-line current probes
vprobe_bl0 bl0 abl0 0
vprobe_blb0 blb0 ablb0 0
vprobe_bl1 bl1 abl1 0
vprobe_blb1 blb1 ablb1 0
vprobe_bl2 bl2 abl2 0
vprobe_blb2 blb2 ablb2 0
vprobe_bl3 bl3 abl3 0
vprobe_blb3 blb3 ablb3 0
vprobe_bl4 bl4 abl4 0
vprobe_blb4 blb4 ablb4 0
vprobe_bl5 bl5 abl5 0
vprobe_blb5 blb5 ablb5 0
vprobe_bl6 bl6 abl6 0
vprobe_blb6 blb6 ablb6 0
vprobe_bl7 bl7 abl7 0
vprobe_blb7 blb7 ablb7 0
vprobe_bl8 bl8 abl8 0
vprobe_blb8 blb8 ablb8 0
vprobe_bl9 bl9 abl9 0
vprobe_blb9 blb9 ablb9 0
vprobe_bl10 bl10 abl10 0
vprobe_blb10 blb10 ablb10 0
vprobe_bl11 bl11 abl11 0
vprobe_blb11 blb11 ablb11 0
vprobe_bl12 bl12 abl12 0
vprobe_blb12 blb12 ablb12 0
vprobe_bl13 bl13 abl13 0
vprobe_blb13 blb13 ablb13 0
vprobe_bl14 bl14 abl14 0
vprobe_blb14 blb14 ablb14 0
vprobe_bl15 bl15 abl15 0
vprobe_blb15 blb15 ablb15 0

* precharges on, all sixteen pairs
xpre0 bl0 blb0 pre_b vdd precharge
xpre1 bl1 blb1 pre_b vdd precharge
xpre2 bl2 blb2 pre_b vdd precharge
xpre3 bl3 blb3 pre_b vdd precharge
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

* row decoder idle on its own supply
vdec vdd_dec 0 {vs}
xdec row0 row1 row2 row3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ wl11 wl12 wl13 wl14 wl15 vdd_dec 0 row_decoder

* controls idle through 1 kOhm: wlen and pre_b low, address 0
rwlen wlen 0 1k
rpre_b pre_b 0 1k
rrow0 row0 0 1k
rrow1 row1 0 1k
rrow2 row2 0 1k
rrow3 row3 0 1k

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
save i(varray) i(vdec) i(vprobe_bl0) i(vprobe_blb0) i(vprobe_bl1)
+ i(vprobe_blb1) i(vprobe_bl2) i(vprobe_blb2) i(vprobe_bl3) i(vprobe_blb3)
+ i(vprobe_bl4) i(vprobe_blb4) i(vprobe_bl5) i(vprobe_blb5) i(vprobe_bl6)
+ i(vprobe_blb6) i(vprobe_bl7) i(vprobe_blb7) i(vprobe_bl8) i(vprobe_blb8)
+ i(vprobe_bl9) i(vprobe_blb9) i(vprobe_bl10) i(vprobe_blb10) i(vprobe_bl11)
+ i(vprobe_blb11) i(vprobe_bl12) i(vprobe_blb12) i(vprobe_bl13)
+ i(vprobe_blb13) i(vprobe_bl14) i(vprobe_blb14) i(vprobe_bl15)
+ i(vprobe_blb15)
tran 0.5n 20n

* static current, averaged over the last 5 ns
let iarray = -i(varray)
let ilines = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let ilines = ilines + i(vprobe_bl{$c}) + i(vprobe_blb{$c})
end
let itotal = iarray + ilines
let idecoder = -i(vdec)
meas tran ileak avg itotal from=15n to=20n
meas tran idec avg idecoder from=15n to=20n
let ileak_ua = ileak * 1e6
let idec_ua = idec * 1e6
echo "ileak_ua = $&ileak_ua"
echo "idec_ua = $&idec_ua"
.endc

.end
