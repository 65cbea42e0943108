kudsa13 reads around a standby entry and both SPEED changes, 25 MHz

.include benches/macro_dut.inc
.include benches/stim/mode_change.stim

* STBY and SPEED change at the earliest falling edge that the rules allow
* after a read, and each next read waits 140 ns for the bias.
.option klu abstol=1e-10 vntol=1e-5 itl4=100
.tran 0.5n 820n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
.include benches/stim/cells.saves
save v(clk) v(q0) v(q1) v(q2) v(q3)
run
rusage time >> cpu.txt

* write waves and end values for the post step
wrdata march.waves v(clk) v(q0) v(q1) v(q2) v(q3)
.include benches/stim/cells.ends
.endc

.end
