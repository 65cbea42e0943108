Tail bias loop stability
.include spice/tail_bias.sp

.param fast=1

* supplies and static pins
vdd vdd 0 {vdd}
vspeed speed_in 0 {fast*vdd}
rspeed speed_in speed 1k
vstby stby_in 0 0
rstby stby_in stby 1k

xbias speed stby bias vdd 0 tail_bias

* four column tails on the line, enable switches open
xtail0 0 bias 0 0 sg13_lv_nmos w=1u l=0.13u ng=4
xtail1 0 bias 0 0 sg13_lv_nmos w=1u l=0.13u ng=4
xtail2 0 bias 0 0 sg13_lv_nmos w=1u l=0.13u ng=4
xtail3 0 bias 0 0 sg13_lv_nmos w=1u l=0.13u ng=4

* replica tail and switch copied and driven from the break, as in tail_bias
xswitch xbias.er vdd copy 0 sg13_lv_nmos w=1u l=0.13u
xtail copy gate 0 0 sg13_lv_nmos w=0.25u l=0.13u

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
  alter @n.xbias.xmrs.nsg13_lv_nmos[mult]=1e-6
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
