* three fingers of one device (the middle one drawn the other way round), one of another length,
* one on another gate, a resistor and a capacitor
.subckt pair a b g h s vdd vss
X0 a g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 s g a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=2u l=0.13u pre_layout=0
X2 a g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X3 a g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X4 b h s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X5 vdd b vss rppd l=3u w=0.5u
C0 a vss 1.5f
.ends pair
