kudsa13 data-line split at SAE, 16 reads of preset data

.include benches/macro_dut.inc
.include benches/stim/split.stim

* The print step also caps the internal step, so it is no finer than the
* edges need. The 30 MOhm node shunts let the operating point of the four
* bias loops converge on every mismatch draw; they draw 44 nA or less from any
* node, against 12 uA of cell current. Source stepping alone finds that point
* in a fifth of the time that gmin stepping takes before it fails.
.option klu rshunt=3e7 gminsteps=0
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
