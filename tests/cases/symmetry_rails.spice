* twin bias rails, one on PMOS gates and one on NMOS gates
.subckt kitemirror inp inn outp outn range_hi iref vdd vss
X0 xcore_xout_lap xcore_vbp outp vdd sg13_lv_pmos w=5.7u l=0.25u
X1 xcore_xout_lan xcore_vbp outn vdd sg13_lv_pmos w=5.7u l=0.25u
X2 xcore_xout_sbn xcore_vbn vss vss sg13_lv_nmos w=5u l=0.5u
Cw0 inp inn 2f
Cw1 int_p int_n 2f
Cw2 xcore_g_p xcore_g_n 2f
Cw3 outp xcore_vbp 1f
Cw4 outn xcore_vbn 1f
Cw5 outp xcore_xout_lan 2f
Cw6 outn xcore_xout_lap 2f
.ends kitemirror
