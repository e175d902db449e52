.subckt bias iref vb1 vg23 vbt vbp vdd vss

* REFERENCE
* 100 uA at 5 uA/um, the density of every tail
xmref iref iref vss vss sg13_lv_nmos w=20u l=0.5u ng=4
* 2 kOhm into 0.6 pF and the tails' gates keeps the reference's noise off vbt
xcbt vbt vss cap_cmim w=20u l=20u
xrbt iref vbt vss rppd w=0.5u l=3.8u b=0

* LOAD GATE
* A load unit scaled to 100 uA, drawn through a pair and tail replica so that the sink sees
* the tails' drain voltage and the loads match the tails' real current. The diode is 6 %
* under scale, where the fixed three quarters of a load matched the tails in simulation.
xmsc dbp vg23 ssink vss sg13_lv_nmos w=2.5u l=0.13u ng=1
xmsink ssink vbt vss vss sg13_lv_nmos w=20u l=0.5u ng=4
xmpb dbp dbp sbp vdd sg13_lv_pmos w=31u l=0.5u ng=5
xrpb vdd sbp vss rppd w=1.5u l=8.5u b=0
* the same filter on the load gate, to vdd as the loads' sources are
xcbp vdd vbp cap_cmim w=20u l=20u
xrbp dbp vbp vss rppd w=0.5u l=3.8u b=0

* START-UP
* The load gate, vg23 and vb1 can rest at zero or at low current, with vbp near 0.7 V at ss.
* Until vbp has fallen well below vdd a weak PMOS holds su high, and su pulls the load gate
* diode on. The release senses vbp itself, so no low-current state can turn the start-up off;
* in operation su sits near vss and the branch costs 2.4 uA.
* vbp sense against a 0.7 uA sink from vbt
xmsep on vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xmsen on vbt vss vss sg13_lv_nmos w=0.5u l=4u ng=1
* weak pull-up and its release
xmsup su vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xmsun su on vss vss sg13_lv_nmos w=1u l=2u ng=1
* strong enough to pull the load gate diode on against its decap
xmsu dbp su vss vss sg13_lv_nmos w=4u l=0.5u ng=1

* INPUT GATE VOLTAGE
* Two of gm1's 56 fingers on a resistor that drops what the shared source resistor drops. The
* feed from the load gate is sized for 4.4 mA a side in gm1 at tt.
xmpv1 vb1 vbp sv1 vdd sg13_lv_pmos w=60u l=0.5u ng=10
xrpv1 vdd sv1 vss rppd w=1.8u l=5.55u b=0
xm1r vb1 vb1 s1r vss sg13_lv_nmos w=10u l=0.13u ng=2
xrs1r s1r vss vss rppd w=1u l=2.2u b=0
* 2.4 pF keeps vb1 quiet for the servo and the CMFB, which both compare against it
xcb1 vb1 vss cap_cmim w=40u l=40u

* PAIR GATE VOLTAGE
* A unit pair finger, fed from the load gate at 100 uA, sits on R_t, so the tails below every
* pair get about 0.25 V of drain voltage.
xmpv2 vg23 vbp sv2 vdd sg13_lv_pmos w=39u l=0.5u ng=6
xrpv2 vdd sv2 vss rppd w=1.5u l=7u b=0
xmr23 vg23 vg23 srep vss sg13_lv_nmos w=3u l=0.13u ng=1
xrt srep vss vss rppd w=0.5u l=5u b=0
* 5 pF of gate oxide; Rg is only 2.5 kOhm, so vg23 takes the g nodes' common-mode current
xcg23 vss vg23 vss vss sg13_lv_nmos w=20u l=24u ng=2
.ends
