* symmetry_uneven.spice as an extraction with resistance splits its nets
.subckt kitemirror inp inn outp outn range_hi iref vdd vss
Rw0 inp inp__label1xn3 12.5
Rw1 inp__label1xn3 inp__a_120_40t2 30.1
Cw0 inp__label1xn3 inn__label0xn7 2f
Cw1 inp__label1xn3 vss__label7xt1 6f
Cw2 inp__a_120_40t2 vss 4e-15
Cw3 inp__label1xn3 inp__a_120_40t2 0.7f
Cw4 inn__label0xn7 vss__label7xt9 0.01p
Cw5 inp__a_120_40t2 int_n__a_88_12t1 2.5f
Cw6 inp__label1xn3 int_n 1.5f
Cw7 inn int_p__a_60_9t4 1f
Cw8 int_p__a_60_9t4 vss 8f
Cw9 int_n__a_88_12t1 vss 5f
Cw10 int_n vss 3e-15
Cw11 outp__label2xt1 xcore_g_n 3f
Cw12 outn xcore_g_p__a_1_2t1 3f
Cw13 outp__label2xt1 vdd__label6xt105 12f
Cw14 outn vdd 0.012p
Cw15 outp xcore_vb1__a_38348_3220t7 5e-16
.ends kitemirror
