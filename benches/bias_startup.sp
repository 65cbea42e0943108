Tail bias start-up and mode changes
.include spice/sense_amp.sp
.include spice/tail_bias.sp

.param tramp=200n

* supply ramp, then standby entry and release, then both SPEED changes
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vstby stby_in 0 pwl(0 0 1000n 0 1000.05n {vdd} 1200n {vdd} 1200.05n 0)
rstby stby_in stby 1k
vspeed speed_in 0 pwl(0 0 {tramp} {vdd} 2000n {vdd} 2000.05n 0 2800n 0 2800.05n {vdd})
rspeed speed_in speed 1k

* sense amplifiers with SAE high and their bases at the precharge level
xbias0 speed stby bias0 pref0 vdd 0 tail_bias
xbias1 speed stby bias1 pref1 vdd 0 tail_bias
xbias2 speed stby bias2 pref2 vdd 0 tail_bias
xbias3 speed stby bias3 pref3 vdd 0 tail_bias
xsense0 vdd vdd vdd speed bias0 pref0 out0 outb0 vdd 0 sense_amp
xsense1 vdd vdd vdd speed bias1 pref1 out1 outb1 vdd 0 sense_amp
xsense2 vdd vdd vdd speed bias2 pref2 out2 outb2 vdd 0 sense_amp
xsense3 vdd vdd vdd speed bias3 pref3 out3 outb3 vdd 0 sense_amp

* bias line, estimate: 30 um at 0.2 fF/um
cbias0 bias0 0 6f
cbias1 bias1 0 6f
cbias2 bias2 0 6f
cbias3 bias3 0 6f

.option klu
.tran 0.5n 3600n 0 1n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Take the tail currents at the tail devices, because the sense latches sit at
* their balanced point with equal inputs and draw a crowbar current.
save @n.xsense0.xmt.nsg13_lv_nmos[ids] @n.xsense1.xmt.nsg13_lv_nmos[ids]
save @n.xsense2.xmt.nsg13_lv_nmos[ids] @n.xsense3.xmt.nsg13_lv_nmos[ids]
run
rusage time >> cpu.txt
let itail = @n.xsense0.xmt.nsg13_lv_nmos[ids]+@n.xsense1.xmt.nsg13_lv_nmos[ids]+@n.xsense2.xmt.nsg13_lv_nmos[ids]+@n.xsense3.xmt.nsg13_lv_nmos[ids]
wrdata startup.waves itail
.endc
.end
