Sense offset by input ramp, whole sense column
.include spice/sense_column.sp
.include spice/precharge.sp
.include spice/column_mux.sp
.include spice/write_driver.sp
.include spice/sense_amp.sp
.include spice/tail_bias.sp
.include spice/output_latch.sp

.param fast=1 period=10n high=4.2n first=2n
.param vstart=-16m vstop=16m cycles=17
.param tlast={first+(cycles-1)*period}
.param sae_first={first}

* supply and static pins, 1 kOhm source resistance
vdd vdd 0 {vdd}
vspeed speed_in 0 {fast*vdd}
rspeed speed_in speed 1k
vstby stby_in 0 0
rstby stby_in stby 1k
vhigh high_in 0 {vdd}
rsel0 high_in sel0 1k
rpre high_in pre_b 1k
vlow low 0 0
rsel1 low sel1 1k
rsel2 low sel2 1k
rsel3 low sel3 1k
rdin low din 1k
rwden low wden 1k

* Selected bit lines at the precharge level with a differential ramp that is
* sampled once a cycle, through the mux onto the data lines. The precharge
* stays off, so that only the ramp sets the data lines.
vdlx dl_x vdd dc 0
vdlmx dlb_x vdd dc 0
vdlp dl_in dl_x pwl(0 {vstart/2} {first} {vstart/2} {tlast} {vstop/2})
vdlm dlb_in dlb_x pwl(0 {-vstart/2} {first} {-vstart/2} {tlast} {-vstop/2})
rdl dl_in bl0 2k
rdlb dlb_in blb0 2k

* unselected pairs held at VDD
rbl1 vdd bl1 2k
rblb1 vdd blb1 2k
rbl2 vdd bl2 2k
rblb2 vdd blb2 2k
rbl3 vdd bl3 2k
rblb3 vdd blb3 2k

* bit-line load, estimate: 16 access drains and 40 um of line
cbl0 bl0 0 40f
cblb0 blb0 0 40f

* sense enable through a kit buffer
vsae sae_in 0 pulse(0 {vdd} {first} 50p 50p {high} {period})
xsaebuf sae sae_in vdd 0 sg13g2_buf_1

* shared tail bias, here for one column
xbias speed stby bias vdd 0 tail_bias

* breakpoints across each latch decision, repeated with SAE
.include benches/stim/column_breaks.inc

* column
xdut bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 pre_b sel0 sel1 sel2 sel3 din wden sae speed bias q vdd 0 sense_column

* Q load: flip-flop D pin and wire, estimate
xload qff qffn 0 q vdd vdd 0 sg13g2_dfrbp_1
cq q 0 10f

.nodeset v(q)=0
.save v(xdut.dl) v(xdut.dlb) v(sae) v(q) v(xdut.out) v(xdut.outb) v(xdut.xsense.ca) v(xdut.xsense.cb)
* Gear and reltol 1e-4 are needed: trapezoidal steps or a looser reltol
* move the latch decision by several mV.
.option klu method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 itl4=100

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* For each mode, seven single decisions bisect +-16 mV down to 0.25 mV,
* then a ramp of 0.4 mV a cycle over 4.8 mV around that point is written
* for the offset measurement. The bisection sees first decisions after the
* operating point, and in a run at tt the later decisions of the ramp flipped
* about 1 mV away from them.
* Each decision is read 4.0 ns after SAE rises in fast mode and 9.5 ns
* after in low-power mode, where SAE is high for 12 ns of a 24 ns cycle: at
* ss_cold the drawn column's latch was still near its balance point 5.5 ns
* after SAE for inputs within 0.5 mV of the offset. The RC latch clock of
* that column fell some 3.5 ns after SAE at ss_cold, and with 4 ns of SAE
* low the collectors still carried the last decision's reset kick at the
* next SAE, so the ramp's decisions followed each other over several mV.
let mode = 0
while mode < 2
  if mode = 0
    echo offset: fast mode
    alterparam fast=1
    alterparam period=10n
    alterparam high=4.2n
    set outfile = offset_fast.txt
    set per = 10e-9
    set sample = 6.0e-9
  else
    echo offset: low-power mode
    alterparam fast=0
    alterparam period=24n
    alterparam high=12n
    set outfile = offset_lp.txt
    set per = 24e-9
    set sample = 11.5e-9
  end
  alterparam vstart=0
  alterparam vstop=0
  alterparam cycles=2
  reset
  set lo = -16e-3
  set hi = 16e-3

  * Bisect on the first decision after the idle operating point.
  let step = 0
  while step < 7
    let mid = ($lo+$hi)/2
    let half = mid/2
    let nhalf = -mid/2
    set mid = "$&mid"
    alter vdlx dc=$&half
    alter vdlmx dc=$&nhalf
    tran 0.5n $sample 0 0.5n
    let split = v(xdut.out)-v(xdut.outb)
    let decision = 0
    meas tran decision find split at=$sample
    echo offset: step $&step at $mid V, latch $&decision
    if abs(decision) < 0.3
      * Still near its balance point when SAE falls: the input is within
      * the latch's resolution of the offset, and the ramp starts there. A
      * latch that never decides leaves the ramp without a flip, which the
      * post step rejects.
      set lo = $mid
      set hi = $mid
      let step = 7
    else
      if decision > 0
        set hi = $mid
      else
        set lo = $mid
      end
      let step = step + 1
    end
  end

  * The analysis time adds up over the steps until the next reset.
  rusage time >> cpu.txt

  * Ramp through the bisected interval, one decision a cycle. The first
  * decision after an operating point can sit a few mV from the later ones,
  * so a ramp whose second and last decisions agree moves by 4.4 mV towards
  * the flip, at most three times.
  let centre = ($lo+$hi)/2-2.4e-3
  set start = "$&centre"
  set moves = 0
  while $moves lt 4
    let stop = $start + 4.8e-3
    set stop = "$&stop"
    alterparam vstart=$start
    alterparam vstop=$stop
    alterparam cycles=13
    reset
    let tramp = 2e-9+13*$per
    tran 0.5n $&tramp 0 0.5n
    rusage time >> cpu.txt
    let tsecond = 2*$per + 1.7e-9
    let tend = 13*$per + 1.7e-9
    meas tran qsecond find v(q) at=$&tsecond
    meas tran qend find v(q) at=$&tend
    let flipped = (qsecond gt 0.5) ne (qend gt 0.5)
    let next = $moves + 1
    if flipped
      let next = 4
    else
      if $moves lt 3
        echo offset: no flip on the ramp from $start V, moving it
      end
      if qend gt 0.5
        let centre = $start - 4.4e-3
      else
        let centre = $start + 4.4e-3
      end
      set start = "$&centre"
    end
    set moves = "$&next"
  end
  let vin = v(xdut.dl)-v(xdut.dlb)
  let sae = v(sae)
  let q = v(q)
  wrdata $outfile vin sae q

  * Gain from the settled collectors late in the first and last cycles.
  let tfirst = 2e-9+0.4*$per
  let tlast = tfirst+12*$per
  let collector = v(xdut.xsense.ca)-v(xdut.xsense.cb)
  let input = v(xdut.dl)-v(xdut.dlb)
  meas tran cfirst find collector at=$&tfirst
  meas tran dfirst find input at=$&tfirst
  meas tran clast find collector at=$&tlast
  meas tran dlast find input at=$&tlast
  if mode = 0
    let gain_fast = (cfirst-clast)/(dlast-dfirst)
    print gain_fast
  else
    let gain_lp = (cfirst-clast)/(dlast-dfirst)
    print gain_lp
  end
  let mode = mode + 1
end
.endc
.end
