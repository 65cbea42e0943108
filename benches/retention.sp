kudsa13 retention, 16 writes, 1 us of standby with the clock stopped, 16 reads

.include benches/macro_dut.inc
.include benches/stim/retention.stim

* STBY rises at the falling edge of the idle cycle after the writes and falls
* 1 us later, and the first read waits the bias settling time after it.
.option klu abstol=1e-10 vntol=1e-5 itl4=100
.tran 0.5n 1470n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
.include benches/stim/cells.saves
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.vvss)
run
rusage time >> cpu.txt

* highest source level that the footer let the cells reach
meas tran vsource_max max v(xdut.vvss)
let retention_source_v = vsource_max
print retention_source_v

* write waves and end values for the post step
wrdata march.waves v(clk) v(q0) v(q1) v(q2) v(q3)
.include benches/stim/cells.ends
.endc

.end
