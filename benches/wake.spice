* kitemirror off state without iref, and wake when iref returns, high range
.include ../circuits/kitemirror.spice
.include fixture.spice
xdut padp padn outp outn range_hi iref vdd 0 kitemirror

.param vdd=1.2
* iref stays at 0 through power-up and returns at t_wake. settle.py reads Gm on a grid of t_step
* and takes its settled value over the last 400 ns of the record.
.param t_ramp=50n t_wake=1u t_edge=10n t_record=3u t_step=25p f_tone=1g p_dbm=-40
.csparam t_ramp={t_ramp} t_off={t_wake / 2} t_wake={t_wake} t_stop={t_wake + t_record} t_step={t_step} f_tone={f_tone}
.param amp={sqrt(8*100*pow(10, (p_dbm - 30)/10))}

* POWER-UP WITHOUT IREF
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
iiref 0 iref pwl(0 0 {t_wake} 0 {t_wake + t_edge} 100u)
rrange vdd range_hi 200

* TONE
vsig ep en dc 0 sin(0 {amp} {f_tone} 0)

.option method=gear
.save v(vdd) i(vdd) v(padp) v(padn) i(vamp) i(vamn)

.control
tran $&t_step $&t_stop 0 $&t_step

* OFF STATE
let idd_ma = -i(vdd)*1e3
meas tran off_idd_ma avg idd_ma from=$&t_off to=$&t_wake

* WAVEFORM FOR SETTLE.PY
linearize i(vamp) i(vamn) v(padp) v(padn)
let iout_ma = (i(vamp) - i(vamn))*1e3
let vpad_mv = (v(padp) - v(padn))*1e3
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt iout_ma vpad_mv
echo "f_tone = $&f_tone" > settle_events.txt
echo "wake_start = $&t_wake" >> settle_events.txt
echo "wake_stop = $&t_stop" >> settle_events.txt
.endc
.end
