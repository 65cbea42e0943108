* Sense amplifier

.subckt sense_amp dl dlb sae speed bias pref out outb vdd vss

* pair, dl side
* Four Nx=1 units a side, each with its own emitter-area draw, halve the
* dVbe sigma of a single pair.
xqa1 ca dl e vss npn13G2 Nx=1 selft=0
xqa2 ca dl e vss npn13G2 Nx=1 selft=0
xqa3 ca dl e vss npn13G2 Nx=1 selft=0
xqa4 ca dl e vss npn13G2 Nx=1 selft=0

* pair, dlb side
xqb1 cb dlb e vss npn13G2 Nx=1 selft=0
xqb2 cb dlb e vss npn13G2 Nx=1 selft=0
xqb3 cb dlb e vss npn13G2 Nx=1 selft=0
xqb4 cb dlb e vss npn13G2 Nx=1 selft=0

* collector loads, low-power segment shorted in fast mode
* R_L of about 5 kOhm puts I_tail R_L near 0.35 V at 60 uA, for a pair gain
* near 7 that divides the latch's offset. The series segment of about 3.6 R_L
* holds the gain at a quarter of the current. The 4 um switches are a few tens
* of ohms beside 18 kOhm.
xrla ca ma vss rppd w=0.5u l=9.7u
xrlb cb mb vss rppd w=0.5u l=9.7u
xrsa ma vdd vss rppd w=0.5u l=35.3u
xrsb mb vdd vss rppd w=0.5u l=35.3u
xmsa ma speed_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmsb mb speed_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* triode tail and its gate switch
* The tail is four replica tails wide (1 um against 0.25 um) and carries eight
* pair units' current. The gate switch passes the bias line while SAE is high
* and grounds the tail gate otherwise.
xmt e tg vss vss sg13_lv_nmos w=1u l=0.13u ng=4
xmgn tg sae bias vss sg13_lv_nmos w=0.6u l=0.13u
xmgp tg sae_b bias vdd sg13_lv_pmos w=0.6u l=0.13u
xmgd tg sae_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* emitter keeper, holds the idle emitter near its working level
xmk e bias vss vss sg13_lv_nmos w=0.15u l=2u

* control inverters
xmi1 sae_b sae vss vss sg13_lv_nmos w=0.3u l=0.13u
xmi2 sae_b sae vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmi3 speed_b speed vss vss sg13_lv_nmos w=0.15u l=0.13u
xmi4 speed_b speed vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* latch clock delay, RC stretched in low-power mode
* About 47 kOhm into 17 fF adds close to 1 ns in low-power mode, where the
* pair develops its split at a quarter of the current.
xmd1 sd sae_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmd2 sd sae_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xrd sd rd vss rhigh w=0.5u l=17.5u
xmcn rd speed_b cd vss sg13_lv_nmos w=0.3u l=0.13u
xmcp rd speed cd vdd sg13_lv_pmos w=0.3u l=0.13u
xmcg cd speed vss vss sg13_lv_nmos w=0.15u l=0.13u
xcd cd vss cap_cmim w=3.4u l=3.4u
xmd3 clk_b rd vss vss sg13_lv_nmos w=0.3u l=0.13u
xmd4 clk_b rd vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmd5 clk clk_b vss vss sg13_lv_nmos w=1u l=0.13u
xmd6 clk clk_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u

* latch tail current, a copy of the dVbe cell's I2
* The latch input pair runs from a current source instead of a switch to
* ground, so it stays in weak inversion and steers its whole current to one
* side once the collectors are some 0.1 V apart. The losing side then cannot
* discharge, and the latch has one settled state for a given input. A switched
* tail let both inputs conduct, and the solver then settled the latch at its
* balance point or on the wrong side in steps of 0.5 ns. The 40x copy of I2/4
* gives about 10 I2 while the latch clock is high (a quarter in low-power
* mode), and the 37 fF on nr absorbs the kick of each latch clock edge.
xmpr nr pref vdd vdd sg13_lv_pmos w=2u l=1u
xmpn nr nr vss vss sg13_lv_nmos w=0.3u l=0.5u
xcnr nr vss cap_cmim w=5u l=5u
xml0 ns clk nt vss sg13_lv_nmos w=2u l=0.13u
xmlt nt nr vss vss sg13_lv_nmos w=12u l=0.5u ng=4

* StrongARM latch, gates on the collectors
* Input pair, cross-coupled pair and resets are sized for matching, since
* their offset is divided only by the pair's gain. In a run at ff_hot with
* mismatch on one group at a time, the input pair and the cross-coupled pair
* gave 2.4 and 2.2 mV of offset at 4/0.3 and 2/0.26 um. With these sizes and
* the higher pair gain, six samples a corner gave 1.9 to 3.1 mV in fast mode.
xml1 pa cb ns vss sg13_lv_nmos w=6u l=0.4u ng=2
xml2 pb ca ns vss sg13_lv_nmos w=6u l=0.4u ng=2
xml3 outb out pa vss sg13_lv_nmos w=2.5u l=0.35u
xml4 out outb pb vss sg13_lv_nmos w=2.5u l=0.35u
xml5 outb out vdd vdd sg13_lv_pmos w=2.5u l=0.35u
xml6 out outb vdd vdd sg13_lv_pmos w=2.5u l=0.35u
xmr1 outb clk vdd vdd sg13_lv_pmos w=0.6u l=0.26u
xmr2 out clk vdd vdd sg13_lv_pmos w=0.6u l=0.26u
xmr3 pa clk vdd vdd sg13_lv_pmos w=0.6u l=0.26u
xmr4 pb clk vdd vdd sg13_lv_pmos w=0.6u l=0.26u

.ends sense_amp
