kudsa13 data-line split at SAE, 16 reads of preset data

.include benches/macro_dut.inc
.include benches/stim/split.stim

.option klu itl4=100
.tran 0.5n 185n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
.include benches/stim/cells.saves
save v(clk) v(xdut.sae)
save v(xdut.xcol0.dl) v(xdut.xcol0.dlb) v(xdut.xcol1.dl) v(xdut.xcol1.dlb)
save v(xdut.xcol2.dl) v(xdut.xcol2.dlb) v(xdut.xcol3.dl) v(xdut.xcol3.dlb)
run
rusage time >> cpu.txt

* write waves and end values for the post step
let sae = v(xdut.sae)
let dl0 = v(xdut.xcol0.dl)
let dlb0 = v(xdut.xcol0.dlb)
let dl1 = v(xdut.xcol1.dl)
let dlb1 = v(xdut.xcol1.dlb)
let dl2 = v(xdut.xcol2.dl)
let dlb2 = v(xdut.xcol2.dlb)
let dl3 = v(xdut.xcol3.dl)
let dlb3 = v(xdut.xcol3.dlb)
wrdata split.waves v(clk) sae dl0 dlb0 dl1 dlb1 dl2 dlb2 dl3 dlb3
.include benches/stim/cells.ends
.endc

.end
