* kitemirror S11 and Gm, high range
.include ../circuits/kitemirror.spice
.include fixture.spice

.param vdd=1.2
vdd vdd 0 {vdd}
iiref 0 iref 100u
vrange range_hi 0 {vdd}
vsig ep en dc 0 ac 1

.control
op
let i1_ma = -@n.xdut.xcore.xin.xm1p.nsg13_lv_nmos[ids]*1e3
let vb1 = v(xdut.xcore.vb1)
let vin_cm = (v(padp)+v(padn))/2
let vout_cm = (v(outp)+v(outn))/2
print i1_ma vb1 vin_cm vout_cm v(xdut.int_p) v(xdut.xcore.g_p) v(xdut.xcore.vg23) v(xdut.xcore.vbt) v(xdut.xcore.vbp) v(xdut.vcmfb) i(vdd)
ac dec 40 1e8 4e9
let zin = (v(srcp)-v(srcn))/i(vsig)
let s11 = (-zin-100)/(-zin+100)
let s11db = db(s11)
let gm = (i(vamp)-i(vamn))/(v(padp)-v(padn))
let gm_ms = abs(gm)*1e3
let g_over_int = abs(v(xdut.xcore.g_p)/v(xdut.int_p))
meas ac s11_max_db max s11db from=0.4e9 to=2.5e9
meas ac s11_max_3g_db max s11db from=0.4e9 to=3e9
meas ac gm_1g_ms find gm_ms at=1e9
meas ac g_over_int_1g find g_over_int at=1e9
.endc
.end
