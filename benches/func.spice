* kitemirror main function from power-up, high range
.include ../circuits/kitemirror.spice
.include fixture.spice
xdut padp padn outp outn range_hi iref vdd 0 kitemirror

.param vdd=1.2
* The bias is up within 300 ns of the ramps and the input servo and both common-mode loops have
* settled by 700 ns at every corner (ss, -40 C, 1.08 V is the slowest), so the tone starts at 800 ns.
.param t_ramp=50n t_tone=800n t_wait=10n cycles=20 f_tone=1g p_dbm=-40
.csparam t_tone={t_tone} t_settled={t_tone - 20n} t_quiet={t_tone - 100n} t_start={t_tone + t_wait} t_stop={t_tone + t_wait + cycles/f_tone} f_tone={f_tone}
.param amp={sqrt(8*100*pow(10, (p_dbm - 30)/10))}

* POWER-UP
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
* iiref stands between ground and the pin, so its power v(iref)*i is not in vdd's and is added below
iiref 0 iref pwl(0 0 {t_ramp} 100u)
* range pin tied to vdd through a driver's on resistance
rrange vdd range_hi 200

* TONE
* open-circuit amplitude that makes p_dbm available from the 100 ohm source
vsig ep en dc 0 sin(0 {amp} {f_tone} {t_tone})

.option method=gear
.save v(vdd) v(iref) i(vdd) v(padp) v(padn) v(outp) v(outn) v(xdut.xcore.vb1) i(vamp) i(vamn)

.control
tran 10p $&t_stop 0 10p

* SUPPLY POWER
let p_mw = (-v(vdd)*i(vdd) + v(iref)*100u)*1e3
meas tran power_mw avg p_mw from=$&t_settled to=$&t_tone

* GM AT 1 GHZ
* Project the differential output current and pad voltage on the tone over whole cycles.
let phase = 2*pi*f_tone*time
let iout = i(vamp) - i(vamn)
let vpad = v(padp) - v(padn)
let iout_cos = iout*cos(phase)
let iout_sin = iout*sin(phase)
let vpad_cos = vpad*cos(phase)
let vpad_sin = vpad*sin(phase)
meas tran iout_cos_integ integ iout_cos from=$&t_start to=$&t_stop
meas tran iout_sin_integ integ iout_sin from=$&t_start to=$&t_stop
meas tran vpad_cos_integ integ vpad_cos from=$&t_start to=$&t_stop
meas tran vpad_sin_integ integ vpad_sin from=$&t_start to=$&t_stop
let gm_tran_ms = 1e3*sqrt(iout_cos_integ^2 + iout_sin_integ^2)/sqrt(vpad_cos_integ^2 + vpad_sin_integ^2)
print gm_tran_ms

* COMMON MODES AGAINST VB1
let vout_cm = ((v(outp) + v(outn))/2 - v(xdut.xcore.vb1))*1e3
let vin_cm = ((v(padp) + v(padn))/2 - v(xdut.xcore.vb1))*1e3
meas tran vout_cm_mv avg vout_cm from=$&t_start to=$&t_stop
meas tran vin_cm_mv avg vin_cm from=$&t_start to=$&t_stop

* QUIET BEFORE THE TONE
* Peak to peak over the last 100 ns before the tone, where the macro has settled and nothing
* drives it, so any swing there is its own.
let iout_ua = iout*1e6
let out_cm_mv = (v(outp) + v(outn))*500
let pad_cm_mv = (v(padp) + v(padn))*500
meas tran iout_pp_ua pp iout_ua from=$&t_quiet to=$&t_tone
meas tran vout_cm_pp_mv pp out_cm_mv from=$&t_quiet to=$&t_tone
meas tran vin_cm_pp_mv pp pad_cm_mv from=$&t_quiet to=$&t_tone
.endc
.end
