.subckt bias iref vb1 vg23 vbt vbp vdd vss

* REFERENCE
* 100 uA at 5 uA/um, the density of every tail
xmref iref iref vss vss sg13_lv_nmos w=20u l=0.5u ng=4
xcbt vbt vss cap_cmim w=20u l=20u
xrbt iref vbt vss rppd w=0.5u l=3.8u b=0

* LOAD GATE
* A load unit scaled to 100 uA, drawn through a pair and tail replica so that the sink sees
* the tails' 0.2 V of drain voltage and the loads match the tails' real current.
xmsc dbp vg23 ssink vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xmsink ssink vbt vss vss sg13_lv_nmos w=20u l=0.5u ng=4
xmpb dbp dbp sbp vdd sg13_lv_pmos w=28u l=0.5u ng=5
xrpb vdd sbp vss rppd w=1.5u l=5.6u b=0
xcbp vdd vbp cap_cmim w=20u l=20u
xrbp dbp vbp vss rppd w=0.5u l=3.8u b=0

* INPUT GATE VOLTAGE
* two of gm1's 36 fingers; one finger alone gave 7 % sigma in gm1 current
xmpv1 vb1 vbp sv1 vdd sg13_lv_pmos w=84u l=0.5u ng=14
xrpv1 vdd sv1 vss rppd w=3.6u l=5.8u b=0
xm1r vb1 vb1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xcb1 vb1 vss cap_cmim w=40u l=40u

* PAIR GATE VOLTAGE
* A unit pair finger sits on R_t, so the tails below every pair get about 0.25 V of drain voltage.
xmpv2 vg23 vbp sv2 vdd sg13_lv_pmos w=39u l=0.5u ng=6
xrpv2 vdd sv2 vss rppd w=1.5u l=4.7u b=0
xmr23 vg23 vg23 srep vss sg13_lv_nmos w=3u l=0.13u ng=1
xrt srep vss vss rppd w=0.5u l=5u b=0
xcg23 vg23 vss cap_cmim w=20u l=20u
.ends
