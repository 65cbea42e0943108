kudsa13 writes and reads with inputs valid only for setup and hold, 100 MHz

.include benches/macro_dut.inc
.include benches/stim/setup_hold.stim

* Every command, address and data pin takes the opposite level from 0.2 ns
* after each rising edge until 1.0 ns before the next.
.option klu abstol=1e-10 vntol=1e-5 itl4=100
.tran 0.5n 185n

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
