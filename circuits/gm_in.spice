.subckt gm_in inp inn int_p int_n vbi en vdd vss

* INPUT PAIR, DRAINS CROSSED
* gm1 64 mS at 4.6 mA (gm/Id 14). The width is set for noise and low-range IIP3 against S11:
* at 280 um gm1 held 0.53 of the noise factor at ss_hot. 5 um fingers keep gate resistance low
xm1p int_n inp s1 vss sg13_lv_nmos w=600u l=0.13u ng=120
xm1n int_p inn s1 vss sg13_lv_nmos w=600u l=0.13u ng=120

* COMMON-MODE DEGENERATION AND FOOTSWITCH
* 10 ohm and the footswitch's 2 ohm, shared by both sources, degenerate gm1 in common mode only
* and lift vb1 by 100 mV. The switch opens gm1's path when iref is absent, since the inputs
* then rise to vdd. It carries common-mode current only, so its noise stays out of the signal.
xrs1 s1 sf vss rppd w=40u l=1.33u b=0
* 120 fingers of 2.5 um, so that one finger in the bias replica is exactly its 1/120
xmfoot sf en vss vss sg13_lv_nmos w=300u l=0.13u ng=120

* LOAD
* R_int 200 ohm sets A_V near 6.3 (5.3 at 1 GHz) with ro of gm1 and the CM load; a higher A_V
* costs low-range IIP3 at ss and -40 C. 10 um wide for 3 mA
xrintp vdd int_p vss rppd w=10u l=7.5u b=0
xrintn vdd int_n vss rppd w=10u l=7.5u b=0

* COMMON-MODE LOAD
* The PMOS pair is a current source in differential mode and a diode in common mode, so it
* cuts the common-mode gain of the boost loop without adding differential gain.
* Its gates take three quarters of int's common mode through the divider that xrsh makes with
* the 5 kOhm senses, so M5 stays on while vdd passes below the supply range; a plain diode
* turned off there and let the common-mode boost loop oscillate on a slow power-up.
* 160 um at 0.13 um carries about 1.8 mA at tt. 50 ohm in each source (gm R_s 0.85) cuts M5's
* noise current, which only the source resistor's degeneration can do at 1 GHz
xm5p int_p cm_int s5p vdd sg13_lv_pmos w=160u l=0.13u ng=32
xrs5p vdd s5p vss rppd w=10u l=1.65u b=0
xm5n int_n cm_int s5n vdd sg13_lv_pmos w=160u l=0.13u ng=32
xrs5n vdd s5n vss rppd w=10u l=1.65u b=0
* 5 kOhm sense, 25 times R_int so differential gain is not loaded
xrcmp int_p cm_int vss rppd w=1u l=19u b=0
xrcmn int_n cm_int vss rppd w=1u l=19u b=0
* 7.9 kOhm against the two senses in parallel gives the three quarters
xrsh cm_int vss vss rppd w=0.5u l=15u b=0

* INPUT BIAS
* Rb 3 kOhm costs R_S/Rb = 0.017 of noise factor; vbi carries no DC current, and the servo in
* gm_fb holds it at vb1
xrbp inp vbi vss rppd w=1u l=11.2u b=0
xrbn inn vbi vss rppd w=1u l=11.2u b=0
* 0.75 pF keeps the sense pole near 140 MHz, well above the servo's crossover. With 1.5 pF and
* the larger Rb the servo lost 6 deg of phase margin at ss_cold.
xcbi vbi vss cap_cmim w=22.6u l=22.6u
.ends
