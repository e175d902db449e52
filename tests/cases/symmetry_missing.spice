* int_n is missing
.subckt kitemirror inp inn outp outn range_hi iref vdd vss
Cw0 inp inn 2f
Cw1 inp vss 10f
Cw2 inn vss 10f
Cw3 int_p vss 8f
Cw4 outp xcore_g_n 3f
Cw5 outn xcore_g_p 3f
.ends kitemirror
