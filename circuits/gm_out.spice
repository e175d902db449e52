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

* BRANCH A, 12 UNITS
* unit: 180 uA a side at gm/Id 8, two 2.5 um fingers; the two extra units cut the noise of gm3
* and its loads at the input by a sixth for 1.7 mW
* outp carries the drain of the n-side pair, so its current is in phase with inp
xmap outn g_p sap vss sg13_lv_nmos w=60u l=0.13u ng=24
xman outp g_n san vss sg13_lv_nmos w=60u l=0.13u ng=24
* R_d 1.5 kOhm a unit buys back the low-range IIP3 that the smaller gm2 and the drawn wiring
* cost; NF pays about a tenth of a dB for it
xrdega sap san vss rppd w=6u l=2.6u b=0
xmtap sap vbt vss vss sg13_lv_nmos w=480u l=0.5u ng=96
xmtan san vbt vss vss sg13_lv_nmos w=480u l=0.5u ng=96
* Load unit 33 um at 0.25 um, two thirds on vbp and one on vcmfb. At 0.5 um the gate
* capacitance shunted R_s at 1 GHz, so the shorter unit keeps the degeneration working there.
* At ff_cold a whole load on vbp would carry 15 % more than the tails, and the drop on the shared
* R_s holds only the sum of its parts; with a quarter on vcmfb the CMFB ran out of range on 2 of
* 30 mismatch samples there.
* R_s 560 ohm a unit drops 0.1 V at tt; at 0.12 V, with vcmfb below vbp, the vcmfb loads fell to
* 21 mV above saturation on mismatch samples at ss_hot.
xmlap outn vbp lap vdd sg13_lv_pmos w=262.2u l=0.25u ng=46
xmcap outn vcmfb lap vdd sg13_lv_pmos w=131.1u l=0.25u ng=23
xrlap vdd lap vss rppd w=39u l=6.69u b=0
xmlan outp vbp lan vdd sg13_lv_pmos w=262.2u l=0.25u ng=46
xmcan outp vcmfb lan vdd sg13_lv_pmos w=131.1u l=0.25u ng=23
xrlan vdd lan vss rppd w=39u l=6.69u b=0

* BRANCH B, 12 UNITS
xmbp outn g_p sbp vss sg13_lv_nmos w=60u l=0.13u ng=24
xmbn outp g_n sbn vss sg13_lv_nmos w=60u l=0.13u ng=24
xrdegb sbp sbn vss rppd w=6u l=2.6u b=0
xmtbp sbp vbt_b vss vss sg13_lv_nmos w=480u l=0.5u ng=96
xmtbn sbn vbt_b vss vss sg13_lv_nmos w=480u l=0.5u ng=96
xmlbp outn vbp_b lbp vdd sg13_lv_pmos w=262.2u l=0.25u ng=46
xmcbp outn vcm_b lbp vdd sg13_lv_pmos w=131.1u l=0.25u ng=23
xrlbp vdd lbp vss rppd w=39u l=6.69u b=0
xmlbn outp vbp_b lbn vdd sg13_lv_pmos w=262.2u l=0.25u ng=46
xmcbn outp vcm_b lbn vdd sg13_lv_pmos w=131.1u l=0.25u ng=23
xrlbn vdd lbn vss rppd w=39u l=6.69u b=0
.ends
