kudsa13 retention: 16 preset words read after standby from the operating point, then 16 writes, 1 us of standby with the clock stopped, 16 reads

.include benches/macro_dut.inc
.include benches/stim/retention.stim

* The run starts in standby with only each cell's high node preset, so the
* operating point holds the cells on the footer's settled source; STBY falls
* at 200 ns and the first read of the preset words waits the bias settling
* time. After the writes, STBY rises at the falling edge of the idle cycle
* and falls 1 us later, and the first read waits the settling time again.
.option klu abstol=1e-10 vntol=1e-5 itl4=100
* Through the standby the step may grow to 2 ns; the clock edges and the
* latch breakpoints cut it at every event.
.tran 0.5n 1928.1n 0 2n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
.include benches/stim/cells.saves
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.vvss)
run
rusage time >> cpu.txt

* the cells' source on the settled footer at the start, and the highest
* level that it reached by leakage in the 1 us of standby after the writes
meas tran vsource_start find v(xdut.vvss) at=0
meas tran vsource_max max v(xdut.vvss) from=644n to=1645n
let retention_source_v = vsource_start
let retention_source_1us_v = vsource_max
print retention_source_v retention_source_1us_v

* write waves and end values for the post step
wrdata march.waves v(clk) v(q0) v(q1) v(q2) v(q3)
.include benches/stim/cells.ends
.endc

.end
