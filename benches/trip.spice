* kitemirror reference detector on a slow iref ramp up and back down, high range
.include ../circuits/kitemirror.spice
.include fixture.spice
xdut padp padn outp outn range_hi iref vdd 0 kitemirror

.param vdd=1.2
* iref rises from 0 to 100 uA over t_ramp and falls back over t_ramp, slowly enough that en
* follows it and any chatter near the trip points shows as extra edges
.param t_start=0.5u t_ramp=8u t_hold=1u
.csparam t_stop={2*t_start + 2*t_ramp + t_hold}

* SUPPLY AND RAMP
vdd vdd 0 pwl(0 0 50n {vdd})
iiref 0 iref_source pwl(0 0 {t_start} 0 {t_start + t_ramp} 100u {t_start + t_ramp + t_hold} 100u {t_start + 2*t_ramp + t_hold} 0)
viref iref_source iref 0
rrange vdd range_hi 200
vsig ep en dc 0

.option method=gear
.save v(vdd) i(viref) v(xdut.xcore.en)

.control
tran 1n $&t_stop 0 5n

* TRIP POINTS
let half = v(vdd)/2
let iref_ua = i(viref)*1e6
meas tran t_on when v(xdut.xcore.en)=half rise=1
meas tran t_off when v(xdut.xcore.en)=half fall=last
meas tran trip_on_ua find iref_ua at=t_on
meas tran trip_off_ua find iref_ua at=t_off

* EDGES OF EN
* every change of side between two time points, so one rise and one fall on a clean ramp
let high = v(xdut.xcore.en) gt half
let count = length(high)
let changes = abs(high[1,count - 1] - high[0,count - 2])
let en_edges = mean(changes)*length(changes)
print en_edges
.endc
.end
