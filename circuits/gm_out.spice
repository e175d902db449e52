.subckt gm_out g_p g_n outp outn range_hi vbt vbp vcmfb vdd vss

* RANGE DECODE
* inverter and gates at minimum size; they switch only bias nets
xinvn range_lo range_hi vss vss sg13_lv_nmos w=1u l=0.13u
xinvp range_lo range_hi vdd vdd sg13_lv_pmos w=2u l=0.13u

* Branch B's bias nets are passed by transmission gates in the high range and clamped off in
* the low range, so no switch sits in series with a signal or bias stack.
xtgtn vbt range_hi vbt_b vss sg13_lv_nmos w=2u l=0.13u
xtgtp vbt range_lo vbt_b vdd sg13_lv_pmos w=2u l=0.13u
xoffn vbt_b range_lo vss vss sg13_lv_nmos w=2u l=0.13u
xtgpn vbp range_hi vbp_b vss sg13_lv_nmos w=2u l=0.13u
xtgpp vbp range_lo vbp_b vdd sg13_lv_pmos w=2u l=0.13u
xoffp vbp_b range_hi vdd vdd sg13_lv_pmos w=2u l=0.13u
xtgcn vcmfb range_hi vcm_b vss sg13_lv_nmos w=2u l=0.13u
xtgcp vcmfb range_lo vcm_b vdd sg13_lv_pmos w=2u l=0.13u
xoffc vcm_b range_hi vdd vdd sg13_lv_pmos w=2u l=0.13u

* BRANCH A, 10 UNITS
* the gm_fb unit repeated 10 times, so G3/G2 = 2.5 a branch
* outp carries the drain of the n-side pair, so its current is in phase with inp
xmap outn g_p sap vss sg13_lv_nmos w=50u l=0.13u ng=20
xman outp g_n san vss sg13_lv_nmos w=50u l=0.13u ng=20
xrdega sap san vss rppd w=5u l=2.5u b=0
xmtap sap vbt vss vss sg13_lv_nmos w=400u l=0.5u ng=80
xmtan san vbt vss vss sg13_lv_nmos w=400u l=0.5u ng=80
* load unit 66 um at 0.5 um, three quarters on vbp and one on vcmfb. R_s 480 ohm a unit drops
* 0.1 V and cuts the loads' noise conductance to about half their gm. At 0.15 V the loads sat
* 18 mV from triode at ss_hot once the CMFB held the outputs at vb1.
xmlap outn vbp lap vdd sg13_lv_pmos w=495u l=0.5u ng=86
xmcap outn vcmfb lap vdd sg13_lv_pmos w=165u l=0.5u ng=29
xrlap vdd lap vss rppd w=39u l=7u b=0
xmlan outp vbp lan vdd sg13_lv_pmos w=495u l=0.5u ng=86
xmcan outp vcmfb lan vdd sg13_lv_pmos w=165u l=0.5u ng=29
xrlan vdd lan vss rppd w=39u l=7u b=0

* BRANCH B, 10 UNITS
xmbp outn g_p sbp vss sg13_lv_nmos w=50u l=0.13u ng=20
xmbn outp g_n sbn vss sg13_lv_nmos w=50u l=0.13u ng=20
xrdegb sbp sbn vss rppd w=5u l=2.5u b=0
xmtbp sbp vbt_b vss vss sg13_lv_nmos w=400u l=0.5u ng=80
xmtbn sbn vbt_b vss vss sg13_lv_nmos w=400u l=0.5u ng=80
xmlbp outn vbp_b lbp vdd sg13_lv_pmos w=495u l=0.5u ng=86
xmcbp outn vcm_b lbp vdd sg13_lv_pmos w=165u l=0.5u ng=29
xrlbp vdd lbp vss rppd w=39u l=7u b=0
xmlbn outp vbp_b lbn vdd sg13_lv_pmos w=495u l=0.5u ng=86
xmcbn outp vcm_b lbn vdd sg13_lv_pmos w=165u l=0.5u ng=29
xrlbn vdd lbn vss rppd w=39u l=7u b=0
.ends
