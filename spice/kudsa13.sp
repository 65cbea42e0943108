* kudsa13 macro

.subckt kudsa13 clk rst_n ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 speed stby q0 q1 q2 q3 vdd vss

* controller, kit cells
xctrl clk rst_n ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 speed stby row0 row1 row2 row3
+ col0 col1 col2 col3 wlen pre_b wden din0 din1 din2 din3 sae vdd vss kudsa13_ctrl

* row decoder and array
xdecoder row0 row1 row2 row3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xarray bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vvss vss array

* array footer, off in standby, when the clamp holds the cells' source 0.25 to 0.35 V up
* 40/0.13 drops about 11 mV under a row's read current at ss_cold (16 x 31 uA)
xfooter_p footer_on stby vdd vdd sg13_lv_pmos w=0.5u l=0.2u
xfooter_n footer_on stby vss vss sg13_lv_nmos w=0.3u l=0.13u
xfooter vvss footer_on vss vss sg13_lv_nmos w=40u l=0.13u ng=10
xclamp vvss vvss vss vss sg13_lv_nmos w=0.15u l=0.13u

* tail bias, shared by the four columns
xbias speed stby bias vdd vss tail_bias

* four sense columns
xcol0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_b col0 col1 col2 col3 din0 wden sae speed bias q0 vdd vss sense_column
xcol1 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 pre_b col0 col1 col2 col3 din1 wden sae speed bias q1 vdd vss sense_column
xcol2 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 pre_b col0 col1 col2 col3 din2 wden sae speed bias q2 vdd vss sense_column
xcol3 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 pre_b col0 col1 col2 col3 din3 wden sae speed bias q3 vdd vss sense_column

* estimates: control wires across four columns, about 60 um at 0.2 fF/um
cpre pre_b vss 12f
csae sae vss 12f
cwden wden vss 12f
ccol0 col0 vss 12f
ccol1 col1 vss 12f
ccol2 col2 vss 12f
ccol3 col3 vss 12f
cspeed speed vss 12f
cstby stby vss 12f
cbias bias vss 12f

.ends kudsa13
