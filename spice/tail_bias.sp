* Tail bias

.subckt tail_bias speed stby bias vdd vss

* dVbe cell, Q1 is the replica of one pair unit
* Q2 of Nx=8 gives VT ln 8, 54 mV at 25 C, across the PTAT resistor.
xq1 c1 vdd er vss npn13G2 Nx=1 selft=0
xq2 c2 vdd e2 vss npn13G2 Nx=8 selft=0

* PTAT resistor, low-power segment shorted in fast mode
* dVbe over rppd tracks the load resistors, so I_C R_L / V_T holds over
* temperature and the resistor corner. The 43 um segment cuts the current to
* a quarter in low-power mode.
xrp e2 ra vss rppd w=0.5u l=13.4u
xrs ra er vss rppd w=0.5u l=43u
xms ra speed er vss sg13_lv_nmos w=10u l=0.13u ng=4

* replica tail
* A quarter of the main tail at the replica emitter's voltage, carrying both
* branches, so the main tail carries eight unit currents.
xmr er bias vss vss sg13_lv_nmos w=0.25u l=0.13u

* collector diodes
* Wide and in weak inversion, so the collectors sit about 0.45 V below the
* bases and neither transistor saturates.
xmp1 c1 c1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmp2 c2 c2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* error current into the bias line
* A quarter of I2 is sourced and a quarter of I1 sunk, so the bias line is the
* loop's only high-impedance node and its reservoir sets the dominant pole.
* The NMOS mirror runs at a gate voltage near the bias line's, so both copies
* see the drain voltage of their diodes and the branches match within 3 %.
xmp3 bias c2 vdd vdd sg13_lv_pmos w=2u l=1u
xmp4 n1 c1 vdd vdd sg13_lv_pmos w=2u l=1u
xmn1 n1 n1 vss vss sg13_lv_nmos w=0.15u l=2u
xmn2 bias n1 vss vss sg13_lv_nmos w=0.15u l=2u

* start-up, pushes the bias line up until I1 reaches about 1 uA
* With no current both error copies are zero, so the zero state would hold
* without it. A copy of I1 against a 0.2 uA pull-up decides, because a voltage
* threshold on the bias line has no room at ff_hot in low-power mode.
xmsc sb stby vdd vdd sg13_lv_pmos w=0.15u l=40u
xmsn sb n1 vss vss sg13_lv_nmos w=0.3u l=2u
xmsl sb stby vss vss sg13_lv_nmos w=0.15u l=0.13u
xmi1 su sb vss vss sg13_lv_nmos w=0.15u l=0.13u
xmi2 su sb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmsp bias su vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* standby
* Grounding the bias line stops every branch, since all of them follow the
* replica tail.
xmoff bias stby vss vss sg13_lv_nmos w=0.5u l=0.13u

* bias line reservoir and dominant pole
* About 100 fF rides through the tail switching on.
xcb bias vss cap_cmim w=8.2u l=8.2u

.ends tail_bias
