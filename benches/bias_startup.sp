Tail bias start-up and mode changes
.include spice/tail_bias.sp

.param tramp=200n

* supply ramp, then standby entry and release
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vstby stby_in 0 pwl(0 0 1000n 0 1000.05n {vdd} 1200n {vdd} 1200.05n 0)

* SPEED high through the ramp and the release, then low and high again
vspeed_fast speed_fast_in 0 pwl(0 0 {tramp} {vdd} 2000n {vdd} 2000.05n 0 2800n 0 2800.05n {vdd})

* SPEED low through the ramp and the release, then high and low again
vspeed_lp speed_lp_in 0 pwl(0 0 2000n 0 2000.05n {vdd} 2800n {vdd} 2800.05n 0)

* One column's pair, enable switch and tail as in sense_amp, switch closed and
* bases at the precharge level. The latch would stop the tail once it decides,
* so the bench keeps only the tail's own path.
.subckt column_tail bias vdd vss
xq1 vdd vdd e vss npn13G2 Nx=1 selft=0
xq2 vdd vdd e vss npn13G2 Nx=1 selft=0
xq3 vdd vdd e vss npn13G2 Nx=1 selft=0
xq4 vdd vdd e vss npn13G2 Nx=1 selft=0
xq5 vdd vdd e vss npn13G2 Nx=1 selft=0
xq6 vdd vdd e vss npn13G2 Nx=1 selft=0
xq7 vdd vdd e vss npn13G2 Nx=1 selft=0
xq8 vdd vdd e vss npn13G2 Nx=1 selft=0
xmen e vdd d vss sg13_lv_nmos w=4u l=0.13u ng=4
xmt d bias vss vss sg13_lv_nmos w=1u l=0.13u ng=4
.ends column_tail

* shared bias and four column tails, pins through 1 kOhm
.subckt bias_slice speed_in stby_in vdd vss
rspeed speed_in speed 1k
rstby stby_in stby 1k
xbias speed stby bias vdd vss tail_bias
xtail0 bias vdd vss column_tail
xtail1 bias vdd vss column_tail
xtail2 bias vdd vss column_tail
xtail3 bias vdd vss column_tail

* bias line across the four columns, estimate: 60 um at 0.2 fF/um
cbias bias vss 12f
.ends bias_slice

* one slice in each mode on the same supply and STBY
xfast speed_fast_in stby_in vdd 0 bias_slice
xlp speed_lp_in stby_in vdd 0 bias_slice

.option klu
.tran 0.5n 3600n 0 1n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save @n.xfast.xtail0.xmt.nsg13_lv_nmos[ids] @n.xfast.xtail1.xmt.nsg13_lv_nmos[ids]
save @n.xfast.xtail2.xmt.nsg13_lv_nmos[ids] @n.xfast.xtail3.xmt.nsg13_lv_nmos[ids]
save @n.xlp.xtail0.xmt.nsg13_lv_nmos[ids] @n.xlp.xtail1.xmt.nsg13_lv_nmos[ids]
save @n.xlp.xtail2.xmt.nsg13_lv_nmos[ids] @n.xlp.xtail3.xmt.nsg13_lv_nmos[ids]
run
rusage time >> cpu.txt
let itail_fast = @n.xfast.xtail0.xmt.nsg13_lv_nmos[ids]+@n.xfast.xtail1.xmt.nsg13_lv_nmos[ids]+@n.xfast.xtail2.xmt.nsg13_lv_nmos[ids]+@n.xfast.xtail3.xmt.nsg13_lv_nmos[ids]
let itail_lp = @n.xlp.xtail0.xmt.nsg13_lv_nmos[ids]+@n.xlp.xtail1.xmt.nsg13_lv_nmos[ids]+@n.xlp.xtail2.xmt.nsg13_lv_nmos[ids]+@n.xlp.xtail3.xmt.nsg13_lv_nmos[ids]
wrdata startup.waves itail_fast itail_lp
.endc
.end
