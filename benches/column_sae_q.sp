SAE to Q of the sense column with 40 mV on the data lines
.include spice/sense_column.sp
.include spice/precharge.sp
.include spice/column_mux.sp
.include spice/write_driver.sp
.include spice/sense_amp.sp
.include spice/tail_bias.sp
.include spice/output_latch.sp

.param split=40m first=150n period=10n

* supply and static pins, 1 kOhm source resistance
vdd vdd 0 {vdd}
vspeed speed_in 0 {vdd}
rspeed speed_in speed 1k
vstby stby_in 0 0
rstby stby_in stby 1k
vsel0 sel0_in 0 {vdd}
rsel0 sel0_in sel0 1k
vlow low 0 0
rsel1 low sel1 1k
rsel2 low sel2 1k
rsel3 low sel3 1k
rdin low din 1k
rwden low wden 1k

* Selected pair, 2 kOhm from VDD and from VDD less the split. The low side
* changes each cycle during precharge, so Q switches on every read.
vbl bl0_in 0 pwl(0 {vdd} 156n {vdd} 156.05n {vdd-split} 166n {vdd-split} 166.05n {vdd} 176n {vdd} 176.05n {vdd-split})
vblb blb0_in 0 pwl(0 {vdd-split} 156n {vdd-split} 156.05n {vdd} 166n {vdd} 166.05n {vdd-split} 176n {vdd-split} 176.05n {vdd})
rbl0 bl0_in bl0 2k
rblb0 blb0_in blb0 2k

* unselected pairs held at VDD
rbl1 vdd bl1 2k
rblb1 vdd blb1 2k
rbl2 vdd bl2 2k
rblb2 vdd blb2 2k
rbl3 vdd bl3 2k
rblb3 vdd blb3 2k

* bit-line load, estimate: 16 access drains and 40 um of line
cbl0 bl0 0 40f
cblb0 blb0 0 40f

* precharge off from 1 ns into each cycle until 4.5 ns, SAE from 2 ns to 4 ns
vpre pre_in 0 pulse(0 {vdd} {first+1n} 50p 50p 3.5n {period})
xprebuf pre_b pre_in vdd 0 sg13g2_buf_1
vsae sae_in 0 pulse(0 {vdd} {first+2n} 50p 50p 2n {period})
xsaebuf sae sae_in vdd 0 sg13g2_buf_1

* shared tail bias, here for one column
xbias speed stby bias vdd 0 tail_bias

* breakpoints across each latch decision, repeated with SAE
.param fast=1 sae_first={first+2n}
.include benches/stim/column_breaks.inc

* column
xdut bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_b sel0 sel1 sel2 sel3 din wden sae speed bias q vdd 0 sense_column

* Q load: flip-flop D pin and wire, estimate
xload qff qffn 0 q vdd vdd 0 sg13g2_dfrbp_1
cq q 0 10f

.save v(vdd) v(sae) v(q) v(xdut.dl) v(xdut.dlb)
.tran 0.5n 180n

.control
set num_threads=1
run
rusage time >> cpu.txt
let middle = v(vdd)[0]/2
set middle = "$&middle"

* Time the second and third reads. The first, at 152 ns, sets Q to the
* polarity that the second read reverses.
meas tran sae2 when v(sae)=$middle rise=1 td=160n
meas tran q2 when v(q)=$middle cross=1 td=160n
meas tran sae3 when v(sae)=$middle rise=1 td=170n
meas tran q3 when v(q)=$middle cross=1 td=170n
let split_at_sae = v(xdut.dl)-v(xdut.dlb)
meas tran split2 find split_at_sae when v(sae)=$middle rise=1 td=160n
meas tran split3 find split_at_sae when v(sae)=$middle rise=1 td=170n

* worst of the two reads that switch Q both ways
let sae_q_ns = (q2-sae2)*1e9
if q3-sae3 > q2-sae2
  let sae_q_ns = (q3-sae3)*1e9
end
let split_mv = abs(split2)*1e3
if abs(split3) < abs(split2)
  let split_mv = abs(split3)*1e3
end
echo "column_sae_q: reads at $&sae2 and $&sae3 s"
print sae_q_ns
print split_mv
.endc
.end
