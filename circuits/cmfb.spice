.subckt cmfb outp outn vb1 vcmfb vbt vdd vss

* SENSE
* 10 kOhm a side; at 20 kOhm the sense pole left 46 deg of margin at ff_cold
xrsp outp cm vss rppd w=0.5u l=19u b=0
xrsn outn cm vss rppd w=0.5u l=19u b=0
* 150 fF across each resistor keeps the sense midpoint from adding a pole
xcsp outp cm cap_cmim w=10u l=10u
xcsn outn cm cap_cmim w=10u l=10u

* ERROR PAIR
* 48 uA a side at 1 um, wide for a low Vgs under vb1; vcmfb rises when the output common mode is high
xmea da cm tail vss sg13_lv_nmos w=30u l=1u ng=6
xmeb vcmfb vb1 tail vss sg13_lv_nmos w=30u l=1u ng=6
* the load gate diode current of the bias block; half of it in each diode at half the shape
xmet tail vbt vss vss sg13_lv_nmos w=20u l=0.5u ng=4

* DIODE LOADS
* half the bias block's load gate diode, so vcmfb sits at vbp when the loop is balanced
xmda da da sa vdd sg13_lv_pmos w=15.5u l=0.5u ng=3
xrda vdd sa vss rppd w=0.75u l=8.5u b=0
xmdb vcmfb vcmfb sb vdd sg13_lv_pmos w=15.5u l=0.5u ng=3
xrdb vdd sb vss rppd w=0.75u l=8.5u b=0
.ends
