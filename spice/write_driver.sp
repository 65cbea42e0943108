* Data-line write driver

.subckt write_driver dl dlb din wden vdd vss

* data complement
* 0.6/0.13 P, 0.3/0.13 N, one pull-down gate
xinv_p din_b din vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinv_n din_b din vss vss sg13_lv_nmos w=0.3u l=0.13u

* pull-downs
* enable 1.0/0.13 next to the data line, so a read sees one off drain
* data 1.0/0.13 to vss; the stack sinks the data line, the bit line and the cell's pull-up
xen_dl dl wden dl_m vss sg13_lv_nmos w=1u l=0.13u
xdat_dl dl_m din_b vss vss sg13_lv_nmos w=1u l=0.13u
xen_dlb dlb wden dlb_m vss sg13_lv_nmos w=1u l=0.13u
xdat_dlb dlb_m din vss vss sg13_lv_nmos w=1u l=0.13u

* data-line keeper
* Each PMOS holds its own line at VDD once the other line has fallen by a
* threshold, far beyond the split at SAE, so sensing never sees it. A
* low-power read discharges one line fully, and the other then stays inside
* the pair's input range whatever couples onto it.
xkeep_dl dl dlb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xkeep_dlb dlb dl vdd vdd sg13_lv_pmos w=0.3u l=0.13u

.ends
