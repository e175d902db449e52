* kitemirror with uneven input wiring
.subckt kitemirror inp inn outp outn range_hi iref vdd vss
Cw0 inp inn 2f
Cw1 inp vss 10f
Cw2 inn vss 10f
Cw3 inp int_n 4f
Cw4 inn int_p 1f
Cw5 int_p vss 8f
Cw6 int_n vss 8f
Cw7 outp xcore_g_n 3f
Cw8 outn xcore_g_p 3f
Cw9 outp vdd 12f
Cw10 outn vdd 12f
Cw11 outp xcore_vb1 0.5f
.ends kitemirror
