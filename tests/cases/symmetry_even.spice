* kitemirror with mirrored wiring
.subckt kitemirror inp inn outp outn range_hi iref vdd vss
X0 int_n inp xcore_xin_s1 vss sg13_lv_nmos w=5u l=0.13u
X1 int_p inn xcore_xin_s1 vss sg13_lv_nmos w=5u l=0.13u
X2 outp xcore_g_n vss vss sg13_lv_nmos w=2.5u l=0.13u
X3 outn xcore_g_p vss vss sg13_lv_nmos w=2.5u l=0.13u
Cw0 inp inn 2f
Cw1 inp vss 10f
Cw2 inn vss 10f
Cw3 inp xcore_xfb_lp 2e-15
Cw4 inn xcore_xfb_ln 2e-15
Cw5 int_p xcore_g_n 1.5f
Cw6 int_n xcore_g_p 1.5f
Cw7 int_p xcore_xin_s1 0.8f
Cw8 int_n xcore_xin_s1 0.8f
Cw9 outp xcore_g_n 3f
Cw10 outn xcore_g_p 3f
.ends kitemirror
