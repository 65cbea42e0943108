Tail bias loop stability
.include spice/tail_bias.sp

.param fast=1

* supplies and static pins
vdd vdd 0 {vdd}
vspeed speed_in 0 {fast*vdd}
rspeed speed_in speed 1k
vstby stby_in 0 0
rstby stby_in stby 1k

xbias speed stby bias pref vdd 0 tail_bias

* sense latch tail copy on pref, as in sense_amp
xcopy nr pref vdd vdd sg13_lv_pmos w=2u l=1u
xcopyd nr nr 0 0 sg13_lv_nmos w=0.3u l=0.5u

* replica tail copy driven from the break, same size as xmr in tail_bias
xtail xbias.er gate 0 0 sg13_lv_nmos w=0.25u l=0.13u

* break at the tail gate, closed at DC
lbreak bias gate 1e6
cbreak gate inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
let modes = 2
let k = 0
while k < modes
  if k = 1
    alterparam fast=0
    reset
  end
  alter @n.xbias.xmr.nsg13_lv_nmos[mult]=1e-6
  op
  echo replica tail current $&@n.xtail.nsg13_lv_nmos[ids]
  ac dec 20 1k 10g
  rusage time >> cpu.txt
  let loop = -v(bias)/v(gate)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac fc when mag=0
  meas ac phc find phase at=fc
  meas ac dcgain find mag at=1k
  let phase_margin_deg = 180+phc
  print dcgain fc phase_margin_deg
  let k = k + 1
end
.endc
.end
