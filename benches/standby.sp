kudsa13 standby current, clock stopped, STBY high

.include benches/macro_dut.inc
.include benches/stim/standby.stim

* The print step also caps the internal step, so it is no finer than the
* edges need.
.option klu
.tran 1n 300n

.control
set num_threads=1
.include benches/stim/cells.saves
save i(vdd)
run

* average once the bias has shut down
meas tran iavg avg i(vdd) from=200n to=300n
let istby_ua = -iavg * 1e6
print istby_ua
.include benches/stim/cells.ends
.endc

.end
