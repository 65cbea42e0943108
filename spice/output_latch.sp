* Output latch

.subckt output_latch out outb q vdd vss

* input inverters, equal loads on out and outb
* The trip point sits near 0.5 V, below the sense latch's common dip. With
* it near 0.7 V, a read within 0.3 mV of balance raised rst and set together
* for up to 0.2 ns and a held Q fell to 0.34 V at tt.
xmi1 rst out vss vss sg13_lv_nmos w=1u l=0.13u
xmi2 rst out vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xmi3 set outb vss vss sg13_lv_nmos w=1u l=0.13u
xmi4 set outb vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* NOR SR latch, q drives the output load
* The pull-up stack and the qb pull-down are sized for ss_cold, where the SR
* latch took 0.2 ns from the sense latch's fall to Q at half the sizes.
xmn1 q rst vss vss sg13_lv_nmos w=1.6u l=0.13u
xmn2 q qb vss vss sg13_lv_nmos w=0.6u l=0.13u
xmp1 q1 rst vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xmp2 q qb q1 vdd sg13_lv_pmos w=5u l=0.13u ng=2
xmn3 qb set vss vss sg13_lv_nmos w=1.2u l=0.13u
xmn4 qb q vss vss sg13_lv_nmos w=0.4u l=0.13u
xmp3 qb1 set vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp4 qb q qb1 vdd sg13_lv_pmos w=1u l=0.13u

.ends output_latch
