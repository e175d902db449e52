.subckt gm_fb int_p int_n g_p g_n inp inn vbi vb1 vg23 vbt vbp vsrv vsrv_ld vdd vss

* GATE COUPLING
* Cc 1.2 pF is ten times the gate load of gm2 and gm3 on g. Rg, 700 ohm at tt, puts the corner
* near 190 MHz, which keeps the common-mode boost loop's peak low at 0.7 to 0.76 V, below the
* supply range, where M5 is off; with a third more Rg it reached 5 dB there and a slow power-up
* oscillated.
xccp int_p g_p cap_cmim w=28u l=28u
xccn int_n g_n cap_cmim w=28u l=28u
xrgp g_p vg23 vss rppd w=0.5u l=1.1u b=0
xrgn g_n vg23 vss rppd w=0.5u l=1.1u b=0

* PAIR, 4 UNITS
* unit: 135 uA a side at gm/Id 8, two 1.875 um fingers. The noise of gm2's tails and loads
* reaches the inputs directly, so gm2 is three quarters of its first size, which takes a quarter
* of that noise off and saves 0.43 mW.
xm2p inp g_p sp vss sg13_lv_nmos w=15u l=0.13u ng=8
xm2n inn g_n sn vss sg13_lv_nmos w=15u l=0.13u ng=8
* R_d 293 ohm, so G2 is 2.6 mS against 3.1 mS at full size. Low-range IIP3 at ss_cold peaks
* near this value; less R_d costs IIP3 and more raises S11.
xrdeg sp sn vss rppd w=2u l=2.0u b=0

* TAILS
* unit 30 um at 0.5 um, 5 uA/um like the reference diode
xmtp sp vbt2 vss vss sg13_lv_nmos w=120u l=0.5u ng=24
xmtn sn vbt2 vss vss sg13_lv_nmos w=120u l=0.5u ng=24

* TAIL GATE
* The common-mode swing of every tail drain reaches the shared tail gate through Cgd and moves
* every tail current with it, which closed the common-mode boost loop above unity near 100 MHz.
* gm2's tails and the servo therefore take their gate through 3 kOhm and 10 pF of gate oxide,
* which settles in 35 ns at power-up.
xrbt2 vbt vbt2 vss rppd w=0.5u l=5.7u b=0
xcbt2 vss vbt2 vss vss sg13_lv_nmos w=40u l=24u ng=4

* LOADS
* R_L 2.25 kOhm supplies 0.26 of the 0.54 mA tail current with a noise conductance of 0.44 mS,
* and damps the inputs' common mode, which the source leaves floating. R_L's current does not
* follow iref, so it must stay below the tails' at 80 uA of iref, 1.32 V and fast resistors,
* where the servo can no longer help. At the full gm2 and 1.4 kOhm the inputs sat 65 mV above
* vb1 there. R_L and the PMOS part scale with gm2, which keeps both ends of the iref window.
* The servo drives the PMOS part, lightly degenerated so that it can carry the rest at ss and
* 1.08 V.
* At 0.5 um the PMOS gate capacitance shunted R_s at 1 GHz. 0.35 um keeps most of its noise
* degenerated, where 0.25 um let the common-mode boost loop reach 5 dB below the supply range.
* A larger R_s ran the servo out of range at ss. 225 um and R_s scaled with it carry the rest at
* 120 uA of iref, ss and 1.08 V, with the servo's output above its floor.
xrlp vdd inp vss rppd w=2u l=17.13u b=0
xrln vdd inn vss rppd w=2u l=17.13u b=0
xmcp inp vsrv_ld lp vdd sg13_lv_pmos w=225u l=0.35u ng=50
xrsp vdd lp vss rppd w=5.51u l=4.5u b=0
xmcn inn vsrv_ld ln vdd sg13_lv_pmos w=225u l=0.35u ng=50
xrsn vdd ln vss rppd w=5.51u l=4.5u b=0

* INPUT COMMON-MODE SERVO
* R_L and the tails differ by tens of percent over supply and corners, and that difference would
* flow through Rb. The servo trims the PMOS part until vbi, the inputs' common mode, equals vb1.
* A mirror-loaded pair at 12 uA a side holds the inputs within a few mV of vb1; vsrv rises when
* the inputs sit high. vsrv must reach vdd - 0.8 V at ss, and the mirror is narrow so that the
* balanced output lies near that level. At 4 um the pair's Vgs left its tail 47 mV on mismatch
* samples at ss_hot; at 8 um the tail keeps 100 mV there nominal. The crossover lies near 6 MHz.
xmsa dsa vbi stail vss sg13_lv_nmos w=8u l=1u ng=1
xmsb vsrv vb1 stail vss sg13_lv_nmos w=8u l=1u ng=1
xmst stail vbt2 vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xmsda dsa dsa vdd vdd sg13_lv_pmos w=5u l=1u ng=1
xmsdb vsrv dsa vdd vdd sg13_lv_pmos w=5u l=1u ng=1
* 10 pF of gate oxide to vdd makes vsrv the servo's dominant pole, well below the inputs' own
* common-mode pole
xcsv vdd vsrv vdd vdd sg13_lv_pmos w=30u l=29u ng=2
.ends
