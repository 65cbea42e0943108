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
* R_L of about 3.6 kOhm keeps I_tail R_L near 0.25 V at 60 uA. The series
* segment of about 3.6 R_L holds the gain near 5 at a quarter of the current.
* The 4 um switches are a few tens of ohms beside 13 kOhm.
xrla ca ma vss rppd w=0.5u l=6.9u
xrlb cb mb vss rppd w=0.5u l=6.9u
xrsa ma vdd vss rppd w=0.5u l=25.2u
xrsb mb vdd vss rppd w=0.5u l=25.2u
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

* StrongARM latch, gates on the collectors
* Input pair at L = 0.15 um and 4 um wide for matching, since its offset is
* divided only by the pair's gain of about 5. Reset devices are minimum.
xml0 ns clk vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xml1 pa cb ns vss sg13_lv_nmos w=2u l=0.15u ng=2
xml2 pb ca ns vss sg13_lv_nmos w=2u l=0.15u ng=2
xml3 outb out pa vss sg13_lv_nmos w=1u l=0.13u
xml4 out outb pb vss sg13_lv_nmos w=1u l=0.13u
xml5 outb out vdd vdd sg13_lv_pmos w=1u l=0.13u
xml6 out outb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmr1 outb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr2 out clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr3 pa clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmr4 pb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u

.ends sense_amp
