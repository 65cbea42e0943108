kudsa13 64-cycle march, low-power mode, 25 MHz

.include benches/macro_dut.inc
.include benches/stim/march_lp.stim

* abstol of 100 pA, vntol of 10 uV and up to 100 Newton iterations a step
* stop timestep failures in long runs at the cold corners. A tighter
* truncation error than the default carries the run past the low-power latch
* clock edges, where trtol 7 stopped at ff_hot with 'timestep too small';
* trtol 2 ran all five corners with the same bits and access within 10 ps of
* trtol 1, in less CPU (doc/failures.md, sign-off over its CPU budget).
* Between cycles the step may grow to 2 ns; the clock edges and the latch
* breakpoints cut it at every event.
.option klu abstol=1e-10 vntol=1e-5 itl4=100 trtol=2
.tran 0.5n 2700n 0 2n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
.include benches/stim/cells.saves
save v(clk) v(q0) v(q1) v(q2) v(q3) v(xdut.wlen) v(xdut.sae)
save v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
save v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
run
rusage time >> cpu.txt

* write waves and end values for the post step
let wlen = v(xdut.wlen)
let sae = v(xdut.sae)
wrdata march.waves v(clk) v(q0) v(q1) v(q2) v(q3) wlen sae v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.include benches/stim/cells.ends
.endc

.end
