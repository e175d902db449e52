.subckt gm_fb int_p int_n g_p g_n inp inn vbi vb1 vg23 vbt vbp vdd vss

* GATE COUPLING
* Cc 1.2 pF is ten times the gate load of gm2 and gm3 on g; Rg 10 kOhm puts the corner at 13 MHz
xccp int_p g_p cap_cmim w=28u l=28u
xccn int_n g_n cap_cmim w=28u l=28u
xrgp g_p vg23 vss rppd w=0.5u l=19u b=0
xrgn g_n vg23 vss rppd w=0.5u l=19u b=0

* PAIR, 4 UNITS
* unit: 240 uA a side at gm/Id 8, 3 um fingers
xm2p inp g_p sp vss sg13_lv_nmos w=24u l=0.13u ng=8
xm2n inn g_n sn vss sg13_lv_nmos w=24u l=0.13u ng=8
* R_d 790 ohm a unit gives gm R_d/2 = 0.75
xrdeg sp sn vss rppd w=4u l=3u b=0

* TAILS
* unit 48 um at 0.5 um, 5 uA/um like the reference diode; Vdsat near 0.12 V
xmtp sp vbt vss vss sg13_lv_nmos w=192u l=0.5u ng=32
xmtn sn vbt vss vss sg13_lv_nmos w=192u l=0.5u ng=32

* LOADS
* unit 78 um at 0.5 um, half on vbp and half on vcm_in; R_s 417 ohm a unit drops 0.1 V and halves
* the loads' noise conductance. The servo's half sets its authority over load-to-tail mismatch.
xmlp inp vbp lp vdd sg13_lv_pmos w=156u l=0.5u ng=20
xmcp inp vcm_in lp vdd sg13_lv_pmos w=156u l=0.5u ng=20
xrlp vdd lp vss rppd w=10u l=3.9u b=0
xmln inn vbp ln vdd sg13_lv_pmos w=156u l=0.5u ng=20
xmcn inn vcm_in ln vdd sg13_lv_pmos w=156u l=0.5u ng=20
xrln vdd ln vss rppd w=10u l=3.9u b=0

* INPUT COMMON-MODE SERVO
* The loads and tails of gm2 differ by a few percent at any corner, and that difference would
* flow through Rb. The servo trims the loads' quarter until vbi, the inputs' common mode, equals vb1.
* 42 uA a side at 1 um, wide for a low Vgs under vb1; vcm_in rises when the inputs sit high
xmsa dsa vbi stail vss sg13_lv_nmos w=30u l=1u ng=6
xmsb vcm_in vb1 stail vss sg13_lv_nmos w=30u l=1u ng=6
xmst stail vbt vss vss sg13_lv_nmos w=20u l=0.5u ng=4
* diode loads shaped as a load unit at 50 uA, so vcm_in sits at vbp when balanced
xmsda dsa dsa ssa vdd sg13_lv_pmos w=14u l=0.5u ng=3
xrsda vdd ssa vss rppd w=0.75u l=5.6u b=0
xmsdb vcm_in vcm_in ssb vdd sg13_lv_pmos w=14u l=0.5u ng=3
xrsdb vdd ssb vss rppd w=0.75u l=5.6u b=0
.ends
