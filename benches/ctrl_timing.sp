kudsa13 controller timing

.include build/ctrl/kudsa13_ctrl.sp
.include spice/row_decoder.sp

.option klu

* Supply
vdd vdd 0 {vdd}

* Stimulus, 50 ps edges
* Fast mode at 100 MHz from 10 ns, low-power mode at 25 MHz from 100 ns.
* SPEED falls at 57.5 ns in an idle cycle. The address for the 50 ns read
* changes at 42 ns, in the high phase of the 40 ns read, to show the latches
* holding and reopening.
vclk clk_src 0 pwl(0n 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0 20n 0 20.05n {vdd} 25n {vdd} 25.05n 0
+ 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0 40n 0 40.05n {vdd} 45n {vdd} 45.05n 0 50n 0 50.05n {vdd}
+ 55n {vdd} 55.05n 0 60n 0 60.05n {vdd} 65n {vdd} 65.05n 0 100n 0 100.05n {vdd} 120n {vdd}
+ 120.05n 0 140n 0 140.05n {vdd} 160n {vdd} 160.05n 0 180n 0 180.05n {vdd} 200n {vdd} 200.05n 0)
vrst rst_n_src 0 pwl(0n 0 3n 0 3.05n {vdd})
vspeed speed_src 0 pwl(0n {vdd} 57.5n {vdd} 57.55n 0)
vstby stby_src 0 0
vce ce_src 0 pwl(0n 0 17.5n 0 17.55n {vdd} 57.5n {vdd} 57.55n 0 90n 0 90.05n {vdd})
vwe we_src 0 pwl(0n 0 27.5n 0 27.55n {vdd} 37.5n {vdd} 37.55n 0 130n 0 130.05n {vdd} 170n {vdd} 170.05n 0)
va0 a0_src 0 pwl(0n 0 27.5n 0 27.55n {vdd} 42n {vdd} 42.05n 0 130n 0 130.05n {vdd})
va1 a1_src 0 pwl(0n 0 17.5n 0 17.55n {vdd} 27.5n {vdd} 27.55n 0 37.5n 0 37.55n {vdd} 42n {vdd} 42.05n 0
+ 90n 0 90.05n {vdd} 130n {vdd} 130.05n 0)
va2 a2_src 0 pwl(0n 0 17.5n 0 17.55n {vdd} 27.5n {vdd} 27.55n 0 37.5n 0 37.55n {vdd} 42n {vdd} 42.05n 0
+ 90n 0 90.05n {vdd} 130n {vdd} 130.05n 0)
va3 a3_src 0 pwl(0n 0 27.5n 0 27.55n {vdd} 42n {vdd} 42.05n 0 130n 0 130.05n {vdd})
va4 a4_src 0 pwl(0n 0 17.5n 0 17.55n {vdd} 27.5n {vdd} 27.55n 0 37.5n 0 37.55n {vdd} 42n {vdd} 42.05n 0
+ 90n 0 90.05n {vdd} 130n {vdd} 130.05n 0)
va5 a5_src 0 pwl(0n 0 27.5n 0 27.55n {vdd} 42n {vdd} 42.05n 0 130n 0 130.05n {vdd})
vd0 d0_src 0 pwl(0n 0 130n 0 130.05n {vdd} 170n {vdd} 170.05n 0)
vd1 d1_src 0 pwl(0n 0 27.5n 0 27.55n {vdd} 37.5n {vdd} 37.55n 0)
vd2 d2_src 0 pwl(0n 0 130n 0 130.05n {vdd} 170n {vdd} 170.05n 0)
vd3 d3_src 0 pwl(0n 0 27.5n 0 27.55n {vdd} 37.5n {vdd} 37.55n 0)

* Input drivers, kit buffers as the macro's neighbours would have
xbclk clk clk_src vdd 0 sg13g2_buf_4
xbrst rst_n rst_n_src vdd 0 sg13g2_buf_1
xbce ce ce_src vdd 0 sg13g2_buf_1
xbwe we we_src vdd 0 sg13g2_buf_1
xba0 a0 a0_src vdd 0 sg13g2_buf_1
xba1 a1 a1_src vdd 0 sg13g2_buf_1
xba2 a2 a2_src vdd 0 sg13g2_buf_1
xba3 a3 a3_src vdd 0 sg13g2_buf_1
xba4 a4 a4_src vdd 0 sg13g2_buf_1
xba5 a5 a5_src vdd 0 sg13g2_buf_1
xbd0 d0 d0_src vdd 0 sg13g2_buf_1
xbd1 d1 d1_src vdd 0 sg13g2_buf_1
xbd2 d2 d2_src vdd 0 sg13g2_buf_1
xbd3 d3 d3_src vdd 0 sg13g2_buf_1
xbspeed speed speed_src vdd 0 sg13g2_buf_1
xbstby stby stby_src vdd 0 sg13g2_buf_1

* Controller
xctrl clk rst_n ce we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 speed stby
+ row0 row1 row2 row3 col0 col1 col2 col3 wlen pre_b wden din0 din1 din2 din3 sae vdd 0 kudsa13_ctrl

* Row decoder as the load on wlen and row, with its word lines loaded
xdecoder row0 row1 row2 row3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10
+ wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
* estimate: wire from the controller to the decoder
cwlen wlen 0 3f
crow0 row0 0 3f
crow1 row1 0 3f
crow2 row2 0 3f
crow3 row3 0 3f
* estimate: 32 access gates plus 48 um of word line on each
cwl0 wl0 0 20f
cwl1 wl1 0 20f
cwl2 wl2 0 20f
cwl3 wl3 0 20f
cwl4 wl4 0 20f
cwl5 wl5 0 20f
cwl6 wl6 0 20f
cwl7 wl7 0 20f
cwl8 wl8 0 20f
cwl9 wl9 0 20f
cwl10 wl10 0 20f
cwl11 wl11 0 20f
cwl12 wl12 0 20f
cwl13 wl13 0 20f
cwl14 wl14 0 20f
cwl15 wl15 0 20f

* Precharge load
* estimate: 20 precharge and equaliser PMOS gates plus wire
cpre pre_b 0 60f

* Column selects
* estimate: four mux select inputs plus wire on each
ccol0 col0 0 20f
ccol1 col1 0 20f
ccol2 col2 0 20f
ccol3 col3 0 20f

* Write enable and data
* estimate: four write drivers on wden, one on each din, plus wire
cwden wden 0 12f
cdin0 din0 0 5f
cdin1 din1 0 5f
cdin2 din2 0 5f
cdin3 din3 0 5f

* Sense enable
* estimate: four tail switch gates plus wire
csae sae 0 20f

.control
set num_threads=1
save v(vdd) v(clk) v(wlen) v(wl0) v(wl5) v(wl10) v(wl15) v(pre_b) v(sae) v(wden) v(xctrl.hold_address)
+ v(a0) v(a1) v(a3) v(row0) v(row1) v(row2) v(row3)
+ v(col0) v(col1) v(col2) v(col3) v(din0) v(din1) v(din2) v(din3)
tran 0.5n 210n

let half = mean(v(vdd))/2
let low = mean(v(vdd))*0.1
let high = mean(v(vdd))*0.9

* Fast-mode read at 20 ns
meas tran raw_wlen_rise trig v(clk) val=$&half rise=1 td=19n targ v(wlen) val=$&half rise=1 td=19n
meas tran raw_pre_rise trig v(clk) val=$&half rise=1 td=19n targ v(pre_b) val=$&half rise=1 td=19n
meas tran raw_sae_fast trig v(clk) val=$&half rise=1 td=19n targ v(sae) val=$&half rise=1 td=19n
meas tran raw_wlen_fall trig v(clk) val=$&half fall=1 td=24n targ v(wlen) val=$&half fall=1 td=24n
meas tran raw_sae_fall trig v(clk) val=$&half fall=1 td=24n targ v(sae) val=$&half fall=1 td=24n
meas tran raw_pre_fall trig v(clk) val=$&half fall=1 td=24n targ v(pre_b) val=$&half fall=1 td=24n
meas tran raw_reopen trig v(clk) val=$&half fall=1 td=24n targ v(xctrl.hold_address) val=$&half fall=1 td=24n
meas tran raw_hold_rise trig v(clk) val=$&half rise=1 td=19n targ v(xctrl.hold_address) val=$&half rise=1 td=19n
meas tran raw_wl_rise trig v(clk) val=$&half rise=1 td=19n targ v(wl5) val=$&half rise=1 td=19n
meas tran raw_wl_fall trig v(clk) val=$&half fall=1 td=24n targ v(wl5) val=$&half fall=1 td=24n
meas tran raw_pre_high trig v(clk) val=$&half rise=1 td=19n targ v(pre_b) val=$&high rise=1 td=19n
meas tran raw_wl_start trig v(clk) val=$&half rise=1 td=19n targ v(wl5) val=$&low rise=1 td=19n
meas tran raw_wl_end trig v(clk) val=$&half fall=1 td=24n targ v(wl5) val=$&low fall=1 td=24n
meas tran raw_pre_start trig v(clk) val=$&half fall=1 td=24n targ v(pre_b) val=$&high fall=1 td=24n

* Fast-mode write at 30 ns
meas tran raw_wden_rise trig v(clk) val=$&half rise=1 td=29n targ v(wden) val=$&half rise=1 td=29n
meas tran raw_wden_fall trig v(clk) val=$&half fall=1 td=34n targ v(wden) val=$&half fall=1 td=34n
meas tran raw_wr_reopen trig v(clk) val=$&half fall=1 td=34n targ v(xctrl.hold_address) val=$&half fall=1 td=34n
meas tran raw_wr_wl_end trig v(clk) val=$&half fall=1 td=34n targ v(wl10) val=$&low fall=1 td=34n

* Address to latch outputs while transparent, at 27.5 ns
meas tran raw_a_row trig v(a3) val=$&half rise=1 td=27n targ v(row1) val=$&half rise=1 td=27n
meas tran raw_a_col_rise trig v(a0) val=$&half rise=1 td=27n targ v(col1) val=$&half rise=1 td=27n
meas tran raw_a_col_fall trig v(a1) val=$&half fall=1 td=27n targ v(col2) val=$&half fall=1 td=27n

* Address changed in the high phase at 42 ns reaches row only after the reopen
meas tran raw_row_reopen trig v(clk) val=$&half fall=1 td=44n targ v(row0) val=$&half fall=1 td=41n

* Low-power read at 100 ns
meas tran raw_sae_lp trig v(clk) val=$&half rise=1 td=99n targ v(sae) val=$&half rise=1 td=99n
meas tran raw_lp_wl_end trig v(clk) val=$&half fall=1 td=119n targ v(wl5) val=$&low fall=1 td=119n
meas tran raw_lp_pre_start trig v(clk) val=$&half fall=1 td=119n targ v(pre_b) val=$&high fall=1 td=119n

* Convert to ns
let clk_to_wlen_ns = raw_wlen_rise*1e9
let clk_to_pre_rise_ns = raw_pre_rise*1e9
let clk_to_sae_fast_ns = raw_sae_fast*1e9
let clk_to_sae_lp_ns = raw_sae_lp*1e9
let clk_to_wden_ns = raw_wden_rise*1e9
let clk_to_hold_ns = raw_hold_rise*1e9
let clk_fall_to_wlen_fall_ns = raw_wlen_fall*1e9
let clk_fall_to_sae_fall_ns = raw_sae_fall*1e9
let clk_fall_to_wden_fall_ns = raw_wden_fall*1e9
let clk_fall_to_pre_fall_ns = raw_pre_fall*1e9
let clk_fall_to_reopen_ns = raw_reopen*1e9
let clk_fall_to_row_ns = raw_row_reopen*1e9
let a_to_row_ns = raw_a_row*1e9
let a_to_col_ns = (raw_a_col_rise + raw_a_col_fall + abs(raw_a_col_rise - raw_a_col_fall))*0.5e9
let clk_to_wl_ns = raw_wl_rise*1e9
let clk_fall_to_wl_fall_ns = raw_wl_fall*1e9

* Order checks against the word line
* pre_b cannot lead wlen itself, since both are two stages from CLK and
* pre_b drives 60 fF. It is held to the word line instead, on strict
* thresholds: pre_b at 90 % before the word line reaches 10 %, and back at
* 90 % at least 0.1 ns after the word line has fallen to 10 %. Row 0 must
* stay closed after the reopen at 45 ns, when its address arrives with
* CLK low.
let pre_lead_wlen_ns = (raw_wlen_rise - raw_pre_rise)*1e9
let pre_lead_ns = (raw_wl_start - raw_pre_high)*1e9
let pre_fall_margin_ns = (raw_pre_start - raw_wl_end)*1e9
let lp_pre_fall_margin_ns = (raw_lp_pre_start - raw_lp_wl_end)*1e9
let first_reopen = (raw_reopen + raw_wr_reopen - abs(raw_reopen - raw_wr_reopen))/2
let last_close = (raw_wl_end + raw_wr_wl_end + abs(raw_wl_end - raw_wr_wl_end))/2
let last_close = (last_close + raw_wden_fall + abs(last_close - raw_wden_fall))/2
meas tran raw_early_open max v(wl0) from=44n to=49.9n
let early_open_pct = raw_early_open/mean(v(vdd))*100
let reopen_margin_ns = (first_reopen - last_close)*1e9

* Sample the outputs in each phase against the expected levels
let errors = 0
meas tran s1 find v(pre_b) at=2n
meas tran s2 find v(col0) at=2n
meas tran s3 find v(wlen) at=12n
meas tran s4 find v(pre_b) at=12n
meas tran s5 find v(sae) at=12n
let errors = errors + ((s1 gt half) ne 0) + ((s2 gt half) ne 0) + ((s3 gt half) ne 0)
let errors = errors + ((s4 gt half) ne 0) + ((s5 gt half) ne 0)
meas tran s6 find v(wlen) at=24n
meas tran s7 find v(pre_b) at=24n
meas tran s8 find v(sae) at=24n
meas tran s9 find v(wden) at=24n
meas tran s10 find v(col2) at=24n
meas tran s11 find v(col0) at=24n
meas tran s12 find v(row0) at=24n
meas tran s13 find v(row1) at=24n
meas tran s14 find v(row2) at=24n
let errors = errors + ((s6 gt half) ne 1) + ((s7 gt half) ne 1) + ((s8 gt half) ne 1)
let errors = errors + ((s9 gt half) ne 0) + ((s10 gt half) ne 1) + ((s11 gt half) ne 0)
let errors = errors + ((s12 gt half) ne 1) + ((s13 gt half) ne 0) + ((s14 gt half) ne 1)
meas tran s15 find v(wden) at=34n
meas tran s16 find v(sae) at=34n
meas tran s17 find v(col1) at=34n
meas tran s18 find v(din1) at=34n
meas tran s19 find v(din0) at=34n
meas tran s20 find v(row3) at=34n
let errors = errors + ((s15 gt half) ne 1) + ((s16 gt half) ne 0) + ((s17 gt half) ne 1)
let errors = errors + ((s18 gt half) ne 1) + ((s19 gt half) ne 0) + ((s20 gt half) ne 1)
meas tran s21 find v(row0) at=44.5n
meas tran s22 find v(col3) at=44.5n
meas tran s23 find v(row0) at=54n
meas tran s24 find v(col0) at=54n
meas tran s25 find v(sae) at=64n
meas tran s26 find v(pre_b) at=64n
let errors = errors + ((s21 gt half) ne 1) + ((s22 gt half) ne 1) + ((s23 gt half) ne 0)
let errors = errors + ((s24 gt half) ne 1) + ((s25 gt half) ne 0) + ((s26 gt half) ne 0)
meas tran s27 find v(sae) at=101.2n
meas tran s28 find v(sae) at=110n
meas tran s29 find v(wden) at=150n
meas tran s30 find v(din0) at=150n
meas tran s31 find v(sae) at=150n
meas tran s32 find v(sae) at=190n
meas tran s33 find v(col1) at=190n
let errors = errors + ((s27 gt half) ne 0) + ((s28 gt half) ne 1) + ((s29 gt half) ne 1)
let errors = errors + ((s30 gt half) ne 1) + ((s31 gt half) ne 0) + ((s32 gt half) ne 1)
let errors = errors + ((s33 gt half) ne 1)
let order_errors = (pre_lead_ns le 0) + (pre_fall_margin_ns lt 0.1) + (lp_pre_fall_margin_ns lt 0.1) + (reopen_margin_ns lt 0.1) + (early_open_pct gt 10)

* Report
echo "clk_to_wlen_ns = $&clk_to_wlen_ns"
echo "clk_to_pre_rise_ns = $&clk_to_pre_rise_ns"
echo "clk_to_sae_fast_ns = $&clk_to_sae_fast_ns"
echo "clk_to_sae_lp_ns = $&clk_to_sae_lp_ns"
echo "clk_to_wden_ns = $&clk_to_wden_ns"
echo "clk_to_hold_ns = $&clk_to_hold_ns"
echo "clk_fall_to_wlen_fall_ns = $&clk_fall_to_wlen_fall_ns"
echo "clk_fall_to_sae_fall_ns = $&clk_fall_to_sae_fall_ns"
echo "clk_fall_to_wden_fall_ns = $&clk_fall_to_wden_fall_ns"
echo "clk_fall_to_pre_fall_ns = $&clk_fall_to_pre_fall_ns"
echo "clk_fall_to_reopen_ns = $&clk_fall_to_reopen_ns"
echo "clk_fall_to_row_ns = $&clk_fall_to_row_ns"
echo "a_to_row_ns = $&a_to_row_ns"
echo "a_to_col_ns = $&a_to_col_ns"
echo "clk_to_wl_ns = $&clk_to_wl_ns"
echo "clk_fall_to_wl_fall_ns = $&clk_fall_to_wl_fall_ns"
echo "early_open_pct = $&early_open_pct"
echo "pre_lead_wlen_ns = $&pre_lead_wlen_ns"
echo "pre_lead_ns = $&pre_lead_ns"
echo "pre_fall_margin_ns = $&pre_fall_margin_ns"
echo "lp_pre_fall_margin_ns = $&lp_pre_fall_margin_ns"
echo "reopen_margin_ns = $&reopen_margin_ns"
echo "order_errors = $&order_errors"
echo "level_errors = $&errors"
.endc

.end
