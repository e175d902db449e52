* kitemirror S11 and Gm, high range unless range_on=0, at 100 uA of iref unless iref is set
.include ../circuits/kitemirror.spice
.include fixture.spice
xdut padp padn outp outn range_hi iref vdd 0 kitemirror

.param vdd=1.2
.param range_on=1 iref=100u
vdd vdd 0 {vdd}
iiref 0 iref {iref}
vrange range_hi 0 {range_on*vdd}
vsig ep en dc 0 ac 1

* OUTPUT NODE PROBE
* A differential test current into the outputs divides like the gm3 drain current, so the share
* that reaches the mixer loads is the output node's loss.
itest outn outp dc 0 ac 0

.control
op
let vin_offset_mv = ((v(padp)+v(padn))/2 - v(xdut.xcore.vb1))*1e3
let vout_offset_mv = ((v(outp)+v(outn))/2 - v(xdut.xcore.vb1))*1e3
let idd_ma = -i(vdd)*1e3
print vin_offset_mv vout_offset_mv idd_ma

ac dec 40 1e8 4e9
let zin = (v(srcp)-v(srcn))/i(vsig)
let s11 = (-zin-100)/(-zin+100)
let s11db = db(s11)
let gm = (i(vamp)-i(vamn))/(v(padp)-v(padn))
let gm_ms = abs(gm)*1e3
let g_over_int = abs(v(xdut.xcore.g_p)/v(xdut.int_p))
meas ac s11_grid_db max s11db from=0.4e9 to=2.5e9
meas ac s11_grid_3g_db max s11db from=0.4e9 to=3e9
meas ac gm_1g_ms find gm_ms at=1e9
meas ac g_over_int_1g find g_over_int at=1e9

* CURVES
set wr_singlescale
set wr_vecnames
wrdata sparam_curves.txt s11db gm_ms

* BAND EDGES
* The log grid has no point at 2.5 or 3 GHz, where S11 is often still rising. Variables carry
* the grid's worst into the next plot.
set grid_db = "$&s11_grid_db"
set grid_3g_db = "$&s11_grid_3g_db"
ac lin 3 2.5e9 3e9
let zin = (v(srcp)-v(srcn))/i(vsig)
let s11db = db((-zin-100)/(-zin+100))
let s11_max_db = s11db[0]
if s11_max_db < $grid_db
  let s11_max_db = $grid_db
end
let s11_max_3g_db = vecmax(s11db)
if s11_max_3g_db < $grid_3g_db
  let s11_max_3g_db = $grid_3g_db
end
print s11_max_db s11_max_3g_db

alter @vsig[acmag] = 0
alter @itest[acmag] = 1
ac lin 3 0.9e9 1.1e9
let share = abs(i(vamp)-i(vamn))/2
meas ac load_over_drain_1g find share at=1e9
.endc
.end
