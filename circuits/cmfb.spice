.subckt cmfb outp outn vb1 vcmfb vbt vdd vss

* SENSE
* 10 kOhm a side; at 20 kOhm the sense pole left 46 deg of margin at ff_cold
xrsp outp cm vss rppd w=0.5u l=19u b=0
xrsn outn cm vss rppd w=0.5u l=19u b=0
* 150 fF across each resistor keeps the sense midpoint from adding a pole
xcsp outp cm cap_cmim w=10u l=10u
xcsn outn cm cap_cmim w=10u l=10u

* FIRST STAGE
* The pair's drains sit a PMOS gate voltage under vdd rather than at vcmfb, so the pair and its
* tail both keep their saturation voltage at 1.08 V. db rises when the output common mode is high.
* 9 uA a side at gm/Id 14; the narrow pair raises Vgs, which hands the tail's spare drain voltage
* to the pair
xmea da cm tail vss sg13_lv_nmos w=4u l=1u ng=1
xmeb db vb1 tail vss sg13_lv_nmos w=4u l=1u ng=1
* 20 uA at 5 uA/um, which also sets how fast db can slew the lag capacitor after power-up
xmet tail vbt vss vss sg13_lv_nmos w=4u l=0.5u ng=1
* 0.35 um keeps the mirror pole near 600 MHz and its Vsg low enough for the pair at ss and 85 C
xmma da da vdd vdd sg13_lv_pmos w=6u l=0.35u ng=2
xmmb db da vdd vdd sg13_lv_pmos w=6u l=0.35u ng=2

* LAG NETWORK
* db has 150 kOhm, a gain of 18 at DC. C_z sets the gain at 1 MHz and R_z sets it above the zero
* at 11 MHz, where the loop crosses over, so the gain at 1 MHz rises without moving the crossover.
xrz db zc vss rppd w=0.5u l=5u b=0
xcz vdd zc cap_cmim w=60u l=60u

* SECOND STAGE
* the mirror unit at twice its width, 18 uA when db sits at da
xmsp dn db vdd vdd sg13_lv_pmos w=12u l=0.35u ng=4
* nine times into the replica, 160 uA at balance; 0.25 um keeps the pole of dn near 1 GHz
xmsn dn dn vss vss sg13_lv_nmos w=2u l=0.25u ng=1
xmso vcmfb dn vss vss sg13_lv_nmos w=18u l=0.25u ng=9

* REPLICA
* Twice a load unit scaled to the bias block's 100 uA (31 um against the 15.5 um that the bias
* diode narrows to 13.5 um), with the same degeneration, so vcmfb sits near vbp when the pair is
* balanced. At twice the current its impedance is halved, which moves the pole of
* vcmfb and the load gates up, near 40 MHz.
xmdr vcmfb vcmfb sd vdd sg13_lv_pmos w=31u l=0.25u ng=10
xrdr vdd sd vss rppd w=4.7u l=9.82u b=0
.ends
