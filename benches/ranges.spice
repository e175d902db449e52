* kitemirror Gm at 1 GHz in both ranges
.include ../circuits/kitemirror.spice
.include fixture.spice
xdut padp padn outp outn range_hi iref vdd 0 kitemirror

.param vdd=1.2
.param rdrive=200
vdd vdd 0 {vdd}
iiref 0 iref 100u
* range pin driven like a logic output, through its on resistance
vrange range_drive 0 {vdd}
rrange range_drive range_hi {rdrive}
vsig ep en dc 0 ac 1

.save v(padp) v(padn) v(xdut.xcore.vb1) i(vamp) i(vamn)

.control
* HIGH RANGE
op
let vin_cm_hi_mv = ((v(padp) + v(padn))/2 - v(xdut.xcore.vb1))*1000
print vin_cm_hi_mv
ac lin 3 0.9e9 1.1e9
let gm_ms = abs((i(vamp) - i(vamn))/(v(padp) - v(padn)))*1e3
meas ac gm_hi_ms find gm_ms at=1e9
set gm_hi = $&gm_hi_ms

* LOW RANGE
alter vrange dc = 0
op
let vin_cm_lo_mv = ((v(padp) + v(padn))/2 - v(xdut.xcore.vb1))*1000
print vin_cm_lo_mv
ac lin 3 0.9e9 1.1e9
let gm_ms = abs((i(vamp) - i(vamn))/(v(padp) - v(padn)))*1e3
meas ac gm_lo_ms find gm_ms at=1e9

let range_step_db = 20*log10($gm_hi/gm_lo_ms)
print range_step_db
.endc
.end
