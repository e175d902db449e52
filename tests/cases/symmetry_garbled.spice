* a capacitor value that is not a number
.subckt kitemirror inp inn outp outn range_hi iref vdd vss
Cw0 inp inn 2f
Cw1 inp vss 10f
Cw2 inn vss 1O.5f
Cw3 int_p int_n 2f
Cw4 outp xcore_g_n 3f
Cw5 outn xcore_g_p 3f
.ends kitemirror
