* Tail bias

.subckt tail_bias speed stby bias vdd vss

* dVbe cell, Q1 is the replica of one pair unit
* Q2 of Nx=8 gives VT ln 8, 54 mV at 25 C, across the PTAT resistor.
xq1 c1 vdd er vss npn13G2 Nx=1 selft=0
xq2 pref vdd e2 vss npn13G2 Nx=8 selft=0

* PTAT resistor, low-power segment shorted in fast mode
* dVbe over rppd tracks the load resistors, so I_C R_L / V_T holds over
* temperature and the resistor corner. The 43 um segment cuts the current to
* a quarter in low-power mode.
xrp e2 ra vss rppd w=0.5u l=13.4u
xrs ra er vss rppd w=0.5u l=43u
xms ra speed er vss sg13_lv_nmos w=10u l=0.13u ng=4

* replica tail under an always-on copy of the enable switch
* A quarter of each column's tail and switch at the replica emitter's voltage,
* carrying both branches, so every main tail carries eight unit currents.
xmrs er vdd dr vss sg13_lv_nmos w=1u l=0.13u
xmr dr bias vss vss sg13_lv_nmos w=0.25u l=0.13u

* collector diodes
* Wide and in weak inversion, so the collectors sit 0.44 to 0.52 V below the
* bases, and the replica emitter stays within 3 mV of the pair's.
xmp1 c1 c1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmp2 pref pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* error node, a quarter of I1 against a quarter of I2
* x is the loop's one high-impedance node, and the 100 fF from x to VDD sets
* the dominant pole.
xmp3 x c1 vdd vdd sg13_lv_pmos w=2u l=1u
xmp4 n2 pref vdd vdd sg13_lv_pmos w=2u l=1u
xmn1 n2 n2 vss vss sg13_lv_nmos w=0.3u l=4u
xmn2 x n2 vss vss sg13_lv_nmos w=0.3u l=4u
xcx x vdd cap_cmim w=8u l=8u

* bias line driver
* The diode holds the bias line at low impedance against the four enable
* edges of a read. At about 37 uA at tt its pole clears the loop's crossover
* with the 0.5 pF reservoir on the line (55 deg or more over the corners),
* where a third of the current left 36 deg at ff_hot.
xm5 bias x vdd vdd sg13_lv_pmos w=3u l=0.5u
xmd bias bias vss vss sg13_lv_nmos w=0.9u l=1u

* start-up, pulls x down until a copy of the replica tail outruns its pull-up
* With no current the error copies are both zero, so the zero state would
* hold without it. xmsn has the replica's length, so it conducts only once the
* replica and the dVbe cell carry current, and it watches the bias line, which
* follows x within a few ns. Settled, it carries 3.8 to 14 times the pull-up's
* 0.5 to 1.4 uA. In standby the grounded line leaves sb high with the foot open.
xmsc sb vss vdd vdd sg13_lv_pmos w=0.15u l=6u
xmsn sb bias vss vss sg13_lv_nmos w=0.45u l=0.13u
xmsp x sb foot vss sg13_lv_nmos w=0.15u l=0.8u
xmsf foot stby_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* standby
* Grounding the bias line and lifting x stops every branch.
xmi1 stby_b stby vss vss sg13_lv_nmos w=0.15u l=0.13u
xmi2 stby_b stby vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmox x stby_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmoff bias stby vss vss sg13_lv_nmos w=0.5u l=0.13u

* bias line reservoir
* The four tails' gates hang on this line, and each enable edge couples its
* tail's drain step onto it. A gate capacitor of about 0.5 pF holds the line
* within 10 mV of that charge.
xcb vss bias vss vss sg13_lv_nmos w=10u l=5u ng=2

.ends tail_bias
