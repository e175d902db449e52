* kitemirror loop gains of the gm-boost, output CMFB and input servo loops, Tian's double injection
.include ../circuits/kitemirror.spice
.include fixture.spice

.param vdd=1.2
vdd vdd 0 {vdd}
iiref 0 iref 100u
vrange range_hi 0 {vdd}
vsig ep en dc 0

xdut padp padn outp outn range_hi iref vdd 0 int_p int_n int_fb_p int_fb_n vcmfb vcm_ld vsrv vsrv_ld kitemirror_core

* BOOST LOOP BREAK
* series sources from the gm_in side to the gm_fb side, shunt sources into the gm_in side
vbkp int_fb_p int_p dc 0 ac 0
vbkn int_fb_n int_n dc 0 ac 0
ibkp 0 int_p dc 0 ac 0
ibkn 0 int_n dc 0 ac 0

* CMFB LOOP BREAK
vbkc vcm_ld vcmfb dc 0 ac 0
ibkc 0 vcmfb dc 0 ac 0

* SERVO LOOP BREAK
vbks vsrv_ld vsrv dc 0 ac 0
ibks 0 vsrv dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save int_p int_n int_fb_p int_fb_n vcmfb vcm_ld vbkp#branch vbkn#branch vbkc#branch vsrv vsrv_ld vbks#branch

* Each loop is read twice, Tv = -v(driving side)/v(driven side) under voltage injection and
* Ti = i(into driving side)/i(into driven side) under current injection, and joined as
* T = (Tv Ti - 1)/(Tv + Ti + 2). A negative-feedback loop then has T > 0 at low frequency.
* Each ac opens a new plot, so Tv is read back from the voltage run's plot by its name.

* BOOST LOOP, DIFFERENTIAL
alter @vbkp[acmag] = 1
alter @vbkn[acmag] = 1
alter @vbkn[acphase] = 180
ac dec 40 1e6 20e9
let tv = -(v(int_p) - v(int_n))/(v(int_fb_p) - v(int_fb_n))
set voltage_plot = $curplot
alter @vbkp[acmag] = 0
alter @vbkn[acmag] = 0
alter @ibkp[acmag] = 1
alter @ibkn[acmag] = 1
alter @ibkn[acphase] = 180
ac dec 40 1e6 20e9
let forward = -(i(vbkp) - i(vbkn))
let ti = (2 - forward)/forward
let t_boost_dm = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let t_boost_dm_db = db(t_boost_dm)
meas ac boost_dm_peak_db max t_boost_dm_db
wrdata loop_boost_dm.txt t_boost_dm

* BOOST LOOP, COMMON MODE
alter @ibkp[acmag] = 0
alter @ibkn[acmag] = 0
alter @ibkn[acphase] = 0
alter @vbkp[acmag] = 1
alter @vbkn[acmag] = 1
alter @vbkn[acphase] = 0
ac dec 40 1e6 20e9
let tv = -(v(int_p) + v(int_n))/(v(int_fb_p) + v(int_fb_n))
set voltage_plot = $curplot
alter @vbkp[acmag] = 0
alter @vbkn[acmag] = 0
alter @ibkp[acmag] = 1
alter @ibkn[acmag] = 1
ac dec 40 1e6 20e9
let forward = -(i(vbkp) + i(vbkn))
let ti = (2 - forward)/forward
let t_boost_cm = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
wrdata loop_boost_cm.txt t_boost_cm

* CMFB LOOP, HIGH RANGE
alter @ibkp[acmag] = 0
alter @ibkn[acmag] = 0
alter @vbkc[acmag] = 1
ac dec 40 1e6 20e9
let tv = -v(vcmfb)/v(vcm_ld)
set voltage_plot = $curplot
alter @vbkc[acmag] = 0
alter @ibkc[acmag] = 1
ac dec 40 1e6 20e9
let forward = -i(vbkc)
let ti = (1 - forward)/forward
let t_cmfb_hi = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let t_cmfb_hi_db = db(t_cmfb_hi)
meas ac cmfb_hi_1m_db find t_cmfb_hi_db at=1e6
wrdata loop_cmfb_hi.txt t_cmfb_hi

* SERVO LOOP, HIGH RANGE
* The servo crosses 0 dB between 4 and 8 MHz, so the band of the other loops holds it.
alter @ibkc[acmag] = 0
alter @vbks[acmag] = 1
ac dec 40 1e6 20e9
let tv = -v(vsrv)/v(vsrv_ld)
set voltage_plot = $curplot
alter @vbks[acmag] = 0
alter @ibks[acmag] = 1
ac dec 40 1e6 20e9
let forward = -i(vbks)
let ti = (1 - forward)/forward
let t_servo = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
wrdata loop_servo.txt t_servo
alter @ibks[acmag] = 0

* CMFB LOOP, LOW RANGE
alter @vrange[dc] = 0
alter @ibkc[acmag] = 0
alter @vbkc[acmag] = 1
ac dec 40 1e6 20e9
let tv = -v(vcmfb)/v(vcm_ld)
set voltage_plot = $curplot
alter @vbkc[acmag] = 0
alter @ibkc[acmag] = 1
ac dec 40 1e6 20e9
let forward = -i(vbkc)
let ti = (1 - forward)/forward
let t_cmfb_lo = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let t_cmfb_lo_db = db(t_cmfb_lo)
meas ac cmfb_lo_1m_db find t_cmfb_lo_db at=1e6
wrdata loop_cmfb_lo.txt t_cmfb_lo
.endc
.end
