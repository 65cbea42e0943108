kudsa13 standby current, clock stopped, STBY high

.include spice/array.sp
.include spice/sense_column.sp
.include build/ctrl/kudsa13_ctrl_routed.sp

* The macro's top again, with a current probe on each block's supply. The
* split stays out of spice/kudsa13.sp, since its extra branches sent the
* macro benches' operating point into failure at tt. Mirror any change to the
* top here.
.subckt kudsa13_blocks clk rst_n ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 speed stby q0 q1 q2 q3 vdd vss

* block supplies, each through its own current probe
vprobe_ctrl vdd vdd_ctrl 0
vprobe_decoder vdd vdd_decoder 0
vprobe_array vdd vdd_array 0
vprobe_columns vdd vdd_columns 0
vprobe_footer vdd vdd_footer 0

* bit-line probes, so the array owns the leakage of its access devices
vprobe_bl0 bl0 bl0_cells 0
vprobe_blb0 blb0 blb0_cells 0
vprobe_bl1 bl1 bl1_cells 0
vprobe_blb1 blb1 blb1_cells 0
vprobe_bl2 bl2 bl2_cells 0
vprobe_blb2 blb2 blb2_cells 0
vprobe_bl3 bl3 bl3_cells 0
vprobe_blb3 blb3 blb3_cells 0
vprobe_bl4 bl4 bl4_cells 0
vprobe_blb4 blb4 blb4_cells 0
vprobe_bl5 bl5 bl5_cells 0
vprobe_blb5 blb5 blb5_cells 0
vprobe_bl6 bl6 bl6_cells 0
vprobe_blb6 blb6 blb6_cells 0
vprobe_bl7 bl7 bl7_cells 0
vprobe_blb7 blb7 blb7_cells 0
vprobe_bl8 bl8 bl8_cells 0
vprobe_blb8 blb8 blb8_cells 0
vprobe_bl9 bl9 bl9_cells 0
vprobe_blb9 blb9 blb9_cells 0
vprobe_bl10 bl10 bl10_cells 0
vprobe_blb10 blb10 blb10_cells 0
vprobe_bl11 bl11 bl11_cells 0
vprobe_blb11 blb11 blb11_cells 0
vprobe_bl12 bl12 bl12_cells 0
vprobe_blb12 blb12 blb12_cells 0
vprobe_bl13 bl13 bl13_cells 0
vprobe_blb13 blb13 blb13_cells 0
vprobe_bl14 bl14 bl14_cells 0
vprobe_blb14 blb14 blb14_cells 0
vprobe_bl15 bl15 bl15_cells 0
vprobe_blb15 blb15 blb15_cells 0

* controller, kit cells
xctrl clk rst_n ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 speed stby row0 row1 row2 row3
+ col0 col1 col2 col3 wlen pre_b wden din0 din1 din2 din3 sae vdd_ctrl vss kudsa13_ctrl

* row decoder and array
xdecoder row0 row1 row2 row3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_decoder vss row_decoder
xarray bl0_cells blb0_cells bl1_cells blb1_cells bl2_cells blb2_cells bl3_cells blb3_cells bl4_cells blb4_cells bl5_cells blb5_cells
+ bl6_cells blb6_cells bl7_cells blb7_cells bl8_cells blb8_cells bl9_cells blb9_cells bl10_cells blb10_cells bl11_cells blb11_cells
+ bl12_cells blb12_cells bl13_cells blb13_cells bl14_cells blb14_cells bl15_cells blb15_cells
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_array vvss vss array

* array footer
xfooter_p footer_on stby vdd_footer vdd_footer sg13_lv_pmos w=0.5u l=0.2u
xfooter_n footer_on stby vss vss sg13_lv_nmos w=0.3u l=0.13u
xfooter vvss footer_on vss vss sg13_lv_nmos w=40u l=0.13u ng=10
xclamp vvss vvss vss vss sg13_lv_nmos w=0.15u l=0.13u

* tail bias, shared by the four columns, counted with them
xbias speed stby bias vdd_columns vss tail_bias

* four sense columns
xcol0 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_b col0 col1 col2 col3 din0 wden sae speed bias q0 vdd_columns vss sense_column
xcol1 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7 pre_b col0 col1 col2 col3 din1 wden sae speed bias q1 vdd_columns vss sense_column
xcol2 bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 pre_b col0 col1 col2 col3 din2 wden sae speed bias q2 vdd_columns vss sense_column
xcol3 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15 pre_b col0 col1 col2 col3 din3 wden sae speed bias q3 vdd_columns vss sense_column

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

.ends kudsa13_blocks

* macro supply, apart from the input drivers and output loads
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
xdut clk rst_n ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 speed stby q0 q1 q2 q3 vdd 0 kudsa13_blocks

* each Q into a kit flop's D pin plus 10 fF of wire (estimate)
xload0 load0 loadb0 0 q0 vdrive vdrive 0 sg13g2_dfrbp_1
xload1 load1 loadb1 0 q1 vdrive vdrive 0 sg13g2_dfrbp_1
xload2 load2 loadb2 0 q2 vdrive vdrive 0 sg13g2_dfrbp_1
xload3 load3 loadb3 0 q3 vdrive vdrive 0 sg13g2_dfrbp_1
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f

.include benches/stim/standby.stim

* The print step also caps the internal step, so it is no finer than the
* edges need. The default solver stays: with KLU the operating point failed at
* ff_hot, every stepping method stalling on the tail bias's npn13G2, once the
* supply was split into blocks.
.tran 1n 300n

.control
set num_threads=1
.include benches/stim/cells.saves
save i(vdd) i(v.xdut.vprobe_ctrl) i(v.xdut.vprobe_decoder)
save i(v.xdut.vprobe_array) i(v.xdut.vprobe_columns) i(v.xdut.vprobe_footer) v(xdut.vvss)
foreach line bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
  save i(v.xdut.vprobe_{$line})
end
foreach line bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
  save i(v.xdut.vprobe_{$line})
end
echo "standby: transient to 300 ns"
run
rusage time >> cpu.txt

* average once the bias has shut down
meas tran iavg avg i(vdd) from=200n to=300n
let istby_ua = -iavg * 1e6
print istby_ua

* sum the bit lines into the array
let ilines = 0
foreach line bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
  let ilines = ilines + i(v.xdut.vprobe_{$line})
end
foreach line bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
  let ilines = ilines + i(v.xdut.vprobe_{$line})
end

* share of each block over the same window
* The precharges in the columns hold the bit lines, so the current through the
* array's access devices leaves the columns' supply and is moved to the array.
let iarray = i(v.xdut.vprobe_array) + ilines
let icolumns = i(v.xdut.vprobe_columns) - ilines
meas tran ictrl avg i(v.xdut.vprobe_ctrl) from=200n to=300n
meas tran idecoder avg i(v.xdut.vprobe_decoder) from=200n to=300n
meas tran iarray_avg avg iarray from=200n to=300n
meas tran icolumns_avg avg icolumns from=200n to=300n
meas tran ilines_avg avg ilines from=200n to=300n
meas tran ifooter avg i(v.xdut.vprobe_footer) from=200n to=300n
meas tran vsource avg v(xdut.vvss) from=200n to=300n
let istby_ctrl_ua = ictrl * 1e6
let istby_decoder_ua = idecoder * 1e6
let istby_array_ua = iarray_avg * 1e6
let istby_bitlines_ua = ilines_avg * 1e6
let istby_columns_ua = icolumns_avg * 1e6
let istby_footer_ua = ifooter * 1e6
let array_source_v = vsource
print istby_ctrl_ua
print istby_decoder_ua
print istby_array_ua
print istby_bitlines_ua
print istby_columns_ua
print istby_footer_ua
print array_source_v

* check that the shares add up to the total
let istby_shares_ua = istby_ctrl_ua + istby_decoder_ua + istby_array_ua + istby_columns_ua + istby_footer_ua
let istby_shares_pct = 100 * (istby_shares_ua - istby_ua) / istby_ua
print istby_shares_ua
print istby_shares_pct
if abs(istby_shares_pct) > 2
  echo "standby: error, the block shares miss the total by more than 2 %"
end
.include benches/stim/cells.ends

* add the raised source, on which the low cell nodes sit
print array_source_v >> cells.txt
.endc

.end
