.subckt cmfb outp outn vb1 vcmfb vbt vdd vss

* SENSE
* 20 kOhm a side loads each output by less than 1 % of its drain resistance
xrsp outp cm vss rppd w=0.5u l=38u b=0
xrsn outn cm vss rppd w=0.5u l=38u b=0
* 54 fF across each resistor keeps the sense midpoint from adding a pole
xcsp outp cm cap_cmim w=6u l=6u
xcsn outn cm cap_cmim w=6u l=6u

* ERROR PAIR
* 83 uA a side at 1 um, wide for a low Vgs under vb1; vcmfb rises when the output common mode is high
xmea da cm tail vss sg13_lv_nmos w=60u l=1u ng=12
xmeb vcmfb vb1 tail vss sg13_lv_nmos w=60u l=1u ng=12
* twice the load gate diode current of the bias block, so both diodes match it at balance
xmet tail vbt vss vss sg13_lv_nmos w=40u l=0.5u ng=8

* DIODE LOADS
* shaped as the bias block's load gate diode, so vcmfb sits at vbp when the loop is balanced
xmda da da sa vdd sg13_lv_pmos w=31u l=0.5u ng=5
xrda vdd sa vss rppd w=1.5u l=8.5u b=0
xmdb vcmfb vcmfb sb vdd sg13_lv_pmos w=31u l=0.5u ng=5
xrdb vdd sb vss rppd w=1.5u l=8.5u b=0
.ends
