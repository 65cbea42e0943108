* Tail bias

.subckt tail_bias speed stby bias vdd vss

* dVbe cell, Q1 is the replica of one pair unit
* Q2 of Nx=8 gives VT ln 8, 54 mV at 25 C. The equal rhigh collector resistors
* turn the two currents into the voltages that the amplifier compares.
xq1 c1 vdd er vss npn13G2 Nx=1 selft=0
xq2 c2 vdd e2 vss npn13G2 Nx=8 selft=0
xrc1 m1 c1 vss rhigh w=0.5u l=17u
xrc2 m2 c2 vss rhigh w=0.5u l=17u
xrs1 vdd m1 vss rhigh w=0.5u l=17u
xrs2 vdd m2 vss rhigh w=0.5u l=17u
xmc1 m1 speed_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmc2 m2 speed_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* control inverters
xmi1 speed_b speed vss vss sg13_lv_nmos w=0.15u l=0.13u
xmi2 speed_b speed vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmi3 stby_b stby vss vss sg13_lv_nmos w=0.15u l=0.13u
xmi4 stby_b stby vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* PTAT resistor, low-power segment shorted in fast mode
* dVbe over rppd tracks the load resistors, so I_C R_L / V_T holds over
* temperature and the resistor corner. The 43 um segment cuts the current to
* a quarter in low-power mode.
xrp e2 ra vss rppd w=0.5u l=13.4u
xrs ra er vss rppd w=0.5u l=43u
xms ra speed er vss sg13_lv_nmos w=10u l=0.13u ng=4

* replica tail
* A quarter of the main tail, at the replica emitter's voltage.
xmr er bias vss vss sg13_lv_nmos w=0.25u l=0.13u

* error amplifier, first stage
* Long input devices for matching, since their offset moves the tail current.
xm1 d1 c2 cs vss sg13_lv_nmos w=0.3u l=4u
xm2 y c1 cs vss sg13_lv_nmos w=0.3u l=4u
xmt cs nb vss vss sg13_lv_nmos w=1.2u l=4u
xm3 d1 d1 vdd vdd sg13_lv_pmos w=1u l=1u
xm4 y d1 vdd vdd sg13_lv_pmos w=1u l=1u

* second stage drives the bias line
* The wide PMOS recharges the bias line after four tails switch on together.
* About 100 fF of Miller capacitance and 19 kOhm of zero resistance give 54
* deg or more of phase margin over the corners.
xm5 bias y vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3
xm6 bias nb vss vss sg13_lv_nmos w=2.4u l=4u
xcc bias z cap_cmim w=8u l=8u
xrz z y vss rhigh w=0.5u l=7u

* amplifier bias, off in standby
* The first stage's current into the Miller capacitor sets the slew of the bias
* line after standby release, so 2 um here, not a long trickle device.
xmb nb stby vdd vdd sg13_lv_pmos w=0.15u l=2u
xmd nb nb vss vss sg13_lv_nmos w=1u l=4u

* start-up, pulls y down until the replica tail conducts
* The long xmu1 holds the pull-down on until the bias line is near its final
* level, because the loop gain is small while the dVbe cell draws little.
xmu1 su bias vss vss sg13_lv_nmos w=0.15u l=6u
xmu2 y su vss vss sg13_lv_nmos w=0.3u l=0.5u
xmu3 su stby vdd vdd sg13_lv_pmos w=0.15u l=40u
xmu4 su stby vss vss sg13_lv_nmos w=0.15u l=0.13u

* weak pull-up on the first-stage output
* About 60 nA, a tenth of a branch. When a disturbance drives the bias line
* high enough to pull both amplifier inputs below their common-mode range, y
* would float, so this turns the second stage off and the loop recovers.
xmy y vss vdd vdd sg13_lv_pmos w=0.15u l=40u

* standby
xmoff bias stby vss vss sg13_lv_nmos w=0.5u l=0.13u
xmoffy y stby_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmoffn nb stby vss vss sg13_lv_nmos w=0.15u l=0.13u

* bias line reservoir
* About 100 fF rides through four tails switching on at once.
xcb bias vss cap_cmim w=8.2u l=8.2u

.ends tail_bias
