.subckt bias iref vb1 vg23 vbt vbp en vdd vss

* REFERENCE
* 100 uA at 5 uA/um, the density of every tail
xmref iref iref vss vss sg13_lv_nmos w=20u l=0.5u ng=4
* 2 kOhm into 0.6 pF and the tails' gates keeps the reference's noise off vbt
xcbt vbt vss cap_cmim w=20u l=20u
xrbt iref vbt vss rppd w=0.5u l=3.8u b=0

* LOAD GATE
* A load unit scaled to 100 uA, drawn through a pair and tail replica so that the sink sees
* the tails' drain voltage and the loads match the tails' real current. The diode is 18 %
* under scale, where vcmfb sits near vbp at ss_hot and both load parts keep equal headroom.
xmsc dbp vg23 ssink vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xmsink ssink vbt vss vss sg13_lv_nmos w=20u l=0.5u ng=4
xmpb dbp dbp sbp vdd sg13_lv_pmos w=13.5u l=0.25u ng=5
* the loads' R_s scaled to 100 uA, so the load gate follows the loads' 0.1 V of degeneration
xrpb vdd sbp vss rppd w=2.35u l=9.82u b=0
* the same filter on the load gate, to vdd as the loads' sources are
xcbp vdd vbp cap_cmim w=20u l=20u
xrbp dbp vbp vss rppd w=0.5u l=3.8u b=0

* REPLICA FEED
* 100 uA into a wide 0.3 um PMOS near weak inversion, so that vg23's feed needs the least drain
* voltage. At ss and 1.08 V the feed still reaches triode, and the tails keep 69 mV there. Fed
* from vbt, not from the load gate, so no bias loop can rest at zero current.
xmfs fr vbt vss vss sg13_lv_nmos w=20u l=0.5u ng=4
xmfr fr fr vdd vdd sg13_lv_pmos w=240u l=0.3u ng=24
* 0.6 pF keeps the reference's noise off vg23's feed
xcfr vdd fr cap_cmim w=20u l=20u

* INPUT GATE VOLTAGE
* Two of gm1's 120 fingers on a resistor that drops what the shared source resistor drops, fed
* through a 1 um mirror of its own for 4.6 mA a side in gm1 at tt. The sink takes its drain
* voltage through a series NMOS on vg23 (in triode at ss), because alone at 0.5 um its current
* followed the supply by 20 %, and on vb1 that device made a loop that could rest at zero
* current. The drain resistor holds the replica's drain near int, where gm1's drains sit, so
* that drain-induced barrier lowering moves the ratio less between corners.
xmfs1 fc vbt vss vss sg13_lv_nmos w=20u l=0.5u ng=4
xmfc fv vg23 fc vss sg13_lv_nmos w=20u l=0.5u ng=4
xmfv fv fv vdd vdd sg13_lv_pmos w=80u l=1u ng=8
xmpv1 vb1 fv vdd vdd sg13_lv_pmos w=54.5u l=1u ng=12
xrd1r vb1 d1r vss rppd w=0.5u l=4.29u b=0
xm1r d1r vb1 s1r vss sg13_lv_nmos w=10u l=0.13u ng=2
xrs1r s1r sfr vss rppd w=1u l=4.14u b=0
* one finger of the footswitch
xmfootr sfr en vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1
* 2.4 pF keeps vb1 quiet for the servo and the CMFB, which both compare against it
xcb1 vb1 vss cap_cmim w=40u l=40u

* PAIR GATE VOLTAGE
* A unit pair finger on R_t sets the drain voltage of the tails below every pair. The feed
* ranges from 83 uA (ss, 1.08 V) to 126 uA (ff, 1.32 V), and the pairs' drains sit at vb1, which
* is lowest when fast and hot. R_t is about half rppd and half an NMOS in triode whose gate is
* fr, which rises with the supply and when the PMOS are fast, so the drop follows the tails'
* need rather than the feed. With the gate on vg23 and two thirds rppd, the pairs of gm2 and gm3
* kept 28 mV at ff, 85 C and 1.32 V, and low-range IIP3 fell to -4.8 dBm there.
xmpv2 vg23 fr vdd vdd sg13_lv_pmos w=220u l=0.3u ng=22
xmr23 vg23 vg23 srep vss sg13_lv_nmos w=3u l=0.13u ng=1
* 1.44 kOhm at typical rppd. At 1.16 kOhm the tails kept 55 mV at tt, too little for mismatch
xrt srep srt vss rppd w=0.5u l=2.5u b=0
* 0.95 kOhm at tt, 2.0 kOhm at ss and 85 C, 0.89 kOhm at ff, 85 C and 1.32 V
xmrt srt fr vss vss sg13_lv_nmos w=10u l=2u ng=1
* 15 pF of gate oxide; Rg is only 600 ohm, so vg23 takes the g nodes' common-mode current
xcg23 vss vg23 vss vss sg13_lv_nmos w=38u l=38u ng=4

* REFERENCE DETECTOR
* A tenth of the reference pulls idle down against a 2 uA PMOS whose gate is at vss, so en rises
* at 21 to 39 uA of iref over the corners and is low without it. Once en is high a second leg
* adds half again, and 0.6 pF to vdd holds idle through the dip of vbt when gm1 turns on. Without
* both, en chattered near the trip point. The capacitor goes to vdd so that idle rises with the
* supply at power-up.
xmdet idle vbt vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmhys hys vbt vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xmhyss idle en hys vss sg13_lv_nmos w=1u l=0.13u ng=1
xmpull idle vss vdd vdd sg13_lv_pmos w=1u l=12u ng=1
xcidle vdd idle cap_cmim w=20u l=20u

* ENABLE DRIVER
* three stages, each three times the last, into the footswitch's 0.5 pF of gate
xmi1n en1 idle vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmi1p en1 idle vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmi2n en2 en1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
xmi2p en2 en1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xmi3n en en2 vss vss sg13_lv_nmos w=9u l=0.13u ng=1
xmi3p en en2 vdd vdd sg13_lv_pmos w=18u l=0.13u ng=1
.ends
