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

* BRANCH A, 7 UNITS
* the gm_fb unit repeated 7 times, so G3/G2 = 1.75 a branch
* outp carries the drain of the n-side pair, so its current is in phase with inp
xmap outn g_p sap vss sg13_lv_nmos w=42u l=0.13u ng=14
xman outp g_n san vss sg13_lv_nmos w=42u l=0.13u ng=14
xrdega sap san vss rppd w=7u l=3u b=0
xmtap sap vbt vss vss sg13_lv_nmos w=336u l=0.5u ng=56
xmtan san vbt vss vss sg13_lv_nmos w=336u l=0.5u ng=56
xmlap outn vbp lap vdd sg13_lv_pmos w=406u l=0.5u ng=56
xmcap outn vcmfb lap vdd sg13_lv_pmos w=136.5u l=0.5u ng=21
xrlap vdd lap vss rppd w=17.5u l=3.9u b=0
xmlan outp vbp lan vdd sg13_lv_pmos w=406u l=0.5u ng=56
xmcan outp vcmfb lan vdd sg13_lv_pmos w=136.5u l=0.5u ng=21
xrlan vdd lan vss rppd w=17.5u l=3.9u b=0

* BRANCH B, 7 UNITS
xmbp outn g_p sbp vss sg13_lv_nmos w=42u l=0.13u ng=14
xmbn outp g_n sbn vss sg13_lv_nmos w=42u l=0.13u ng=14
xrdegb sbp sbn vss rppd w=7u l=3u b=0
xmtbp sbp vbt_b vss vss sg13_lv_nmos w=336u l=0.5u ng=56
xmtbn sbn vbt_b vss vss sg13_lv_nmos w=336u l=0.5u ng=56
xmlbp outn vbp_b lbp vdd sg13_lv_pmos w=406u l=0.5u ng=56
xmcbp outn vcm_b lbp vdd sg13_lv_pmos w=136.5u l=0.5u ng=21
xrlbp vdd lbp vss rppd w=17.5u l=3.9u b=0
xmlbn outp vbp_b lbn vdd sg13_lv_pmos w=406u l=0.5u ng=56
xmcbn outp vcm_b lbn vdd sg13_lv_pmos w=136.5u l=0.5u ng=21
xrlbn vdd lbn vss rppd w=17.5u l=3.9u b=0
.ends
