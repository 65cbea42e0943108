kudsa13 supply current, continuous reads at 25 MHz, low-power mode

.include benches/macro_dut.inc
.include benches/stim/idd_lp.stim

.option klu itl4=100
.tran 0.5n 380n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
.include benches/stim/cells.saves
save v(clk) v(q0) v(q1) v(q2) v(q3) i(vdd)
run
rusage time >> cpu.txt

* average over the last four cycles
meas tran iavg avg i(vdd) from=160n to=320n
let idd_ma = -iavg * 1e3
print idd_ma
wrdata reads.waves v(clk) v(q0) v(q1) v(q2) v(q3)
.include benches/stim/cells.ends
.endc

.end
