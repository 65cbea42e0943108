* Sense amplifier

.subckt sense_amp dl dlb sae speed bias out outb vdd vss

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

* triode tail under its enable switch
* The tail's gate stays on the shared bias line, so the tail carries its
* working current as soon as the switch closes and takes no gate charge from
* the line. The switch is four tails wide, about a tenth of the tail's
* resistance, and tail_bias holds a quarter of both, the switch always on.
xmen e en d vss sg13_lv_nmos w=4u l=0.13u ng=4
xmt d bias vss vss sg13_lv_nmos w=1u l=0.13u ng=4

* tail enable, SAE until the latch has decided
* out and outb both sit high until the latch fires, so the enable follows SAE
* by two gates and drops once either output falls. SAE sits at the foot of
* the stack, so a falling output isolates the stack's inner nodes and the
* enable drops within about 0.2 ns of the decision.
xmn1 en_b out n1 vss sg13_lv_nmos w=1u l=0.13u
xmn2 n1 outb n2 vss sg13_lv_nmos w=1u l=0.13u
xmn3 n2 sae vss vss sg13_lv_nmos w=1u l=0.13u
xmp1 en_b sae vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmp2 en_b out vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmp3 en_b outb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xme1 en en_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xme2 en en_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u

* emitter keeper
* About 1 uA holds the idle emitter 50 to 100 mV above its working level, so
* the tail discharges it in some 70 ps. Without it the emitter floats up to
* within 40 mV of the bases after a long idle, and the first read at ss_cold
* fired the latch before the pair had turned on. The bias line is grounded in
* standby, which turns the keeper off.
xmk e bias vss vss sg13_lv_nmos w=0.15u l=2u

* control inverters
xmi1 sae_b sae vss vss sg13_lv_nmos w=0.3u l=0.13u
xmi2 sae_b sae vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmi3 speed_b speed vss vss sg13_lv_nmos w=0.15u l=0.13u
xmi4 speed_b speed vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* latch clock, fast mode
* SAE through six inverters fires the latch about 0.33 ns after SAE at tt and
* 0.55 ns at ss_cold, once the collectors carry most of the pair's gain. Four
* fewer stages fired it at a gain near 1.3 and left 4 to 14 mV of offset.
xmd1 sd sae_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xmd2 sd sae_b vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmx1 sx sd vss vss sg13_lv_nmos w=0.3u l=0.13u
xmx2 sx sd vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmx3 sy sx vss vss sg13_lv_nmos w=0.3u l=0.13u
xmx4 sy sx vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmx5 sz sy vss vss sg13_lv_nmos w=0.3u l=0.13u
xmx6 sz sy vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmx7 sw sz vss vss sg13_lv_nmos w=0.3u l=0.13u
xmx8 sw sz vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmbn sw speed rd vss sg13_lv_nmos w=0.6u l=0.13u
xmbp sw speed_b rd vdd sg13_lv_pmos w=0.9u l=0.13u

* latch clock, low-power mode
* SAE through four inverters, the last three at L 0.5 um, selected when the
* bypass opens, fires the latch 0.83 ns after SAE at tt and 1.11 ns at
* ss_cold, with the collectors at 60 to 70 % of their settled split for 40 mV
* in, but 0.63 ns after SAE at fs_cold with 45 %, where the fast NMOS outrun
* the cold collectors. A 47 kOhm rhigh into 17 fF took 2.2 ns at ss_cold.
* The first stage is minimum size, so that it hardly loads sd in fast mode.
xml1n l1 sd vss vss sg13_lv_nmos w=0.15u l=0.13u
xml1p l1 sd vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xml2n l2 l1 vss vss sg13_lv_nmos w=0.3u l=0.5u
xml2p l2 l1 vdd vdd sg13_lv_pmos w=0.45u l=0.5u
xml3n l3 l2 vss vss sg13_lv_nmos w=0.3u l=0.5u
xml3p l3 l2 vdd vdd sg13_lv_pmos w=0.45u l=0.5u
xml4n ld l3 vss vss sg13_lv_nmos w=0.3u l=0.5u
xml4p ld l3 vdd vdd sg13_lv_pmos w=0.45u l=0.5u
xmcn ld speed_b rd vss sg13_lv_nmos w=0.3u l=0.13u
xmcp ld speed rd vdd sg13_lv_pmos w=0.45u l=0.13u

* latch clock driver
xmd3 clk_b rd vss vss sg13_lv_nmos w=0.3u l=0.13u
xmd4 clk_b rd vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xmd5 clk clk_b vss vss sg13_lv_nmos w=2u l=0.13u
xmd6 clk clk_b vdd vdd sg13_lv_pmos w=3u l=0.13u

* StrongARM latch, gates on the collectors, clocked tail
* The input pair's gates load the collectors, so it is kept at 3/0.2 um, where
* its offset still divides by the pair's gain of about 7. The cross-coupled
* pair at L 0.2 um regenerates in some 60 ps at tt. The inner resets and a
* sharp clock edge matter more: at 0.6 um and half the driver the resets'
* threshold mismatch skewed the start of the two sides' discharge, for a
* low-power sigma near 3 mV at ff_hot.
xml0 ns clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xml1 pa cb ns vss sg13_lv_nmos w=3u l=0.2u ng=2
xml2 pb ca ns vss sg13_lv_nmos w=3u l=0.2u ng=2
xml3 outb out pa vss sg13_lv_nmos w=2u l=0.2u
xml4 out outb pb vss sg13_lv_nmos w=2u l=0.2u
xml5 outb out vdd vdd sg13_lv_pmos w=2u l=0.2u
xml6 out outb vdd vdd sg13_lv_pmos w=2u l=0.2u
xmr1 outb clk vdd vdd sg13_lv_pmos w=0.6u l=0.26u
xmr2 out clk vdd vdd sg13_lv_pmos w=0.6u l=0.26u
xmr3 pa clk vdd vdd sg13_lv_pmos w=1.5u l=0.26u
xmr4 pb clk vdd vdd sg13_lv_pmos w=1.5u l=0.26u

.ends sense_amp
