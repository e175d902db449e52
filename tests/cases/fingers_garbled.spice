* a finger whose width is missing
.subckt pair a g s vss
X0 a g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u l=0.13u pre_layout=0
.ends pair
