* 6T bitcell

.subckt bitcell bl blb wl vdd vss vsub

* Keep every NMOS at L = 0.13 um, because sg13_lv_nmos leaks more at longer L
* (1.9 nA/um at 0.13 um against 5.4 nA/um at 0.2 um, ff_hot).

* The pull-down sources go to vss, which the footer raises in standby, and
* every NMOS body stays on the substrate (vsub).

* pull-down 0.36/0.13, 1.8x access (W/L) for read stability at fs_cold
xpd_q q qb vss vsub sg13_lv_nmos w=0.36u l=0.13u
xpd_qb qb q vss vsub sg13_lv_nmos w=0.36u l=0.13u

* pull-up 0.15/0.2, 0.49x access (W/L) for writes at sf_hot, long L for leakage
xpu_q q qb vdd vdd sg13_lv_pmos w=0.15u l=0.2u
xpu_qb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.2u

* access 0.2/0.13, about 31 uA read current at ss_cold against 12 uA planned
xpg_q bl wl q vsub sg13_lv_nmos w=0.2u l=0.13u
xpg_qb blb wl qb vsub sg13_lv_nmos w=0.2u l=0.13u

.ends
