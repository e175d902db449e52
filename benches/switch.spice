* kitemirror range change while running, low to high and back
.include ../circuits/kitemirror.spice
.include fixture.spice
xdut padp padn outp outn range_hi iref vdd 0 kitemirror

.param vdd=1.2
* The macro powers up in the low range, turns to the high range at t_up and back at t_down.
* settle.py reads Gm on a grid of t_step and takes its settled value over the last 400 ns
* before the next change or the end of the record.
.param t_ramp=50n t_up=1.5u t_hold=2u t_edge=100p t_step=25p f_tone=1g p_dbm=-40
.csparam t_up={t_up} t_down={t_up + t_hold} t_stop={t_up + 2*t_hold} t_step={t_step} f_tone={f_tone}
.param amp={sqrt(8*100*pow(10, (p_dbm - 30)/10))}

* POWER-UP
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
iiref 0 iref pwl(0 0 {t_ramp} 100u)

* RANGE PIN
* driven through a driver's on resistance
vrange range_drive 0 pwl(0 0 {t_up} 0 {t_up + t_edge} {vdd} {t_up + t_hold} {vdd} {t_up + t_hold + t_edge} 0)
rrange range_drive range_hi 200

* TONE
vsig ep en dc 0 sin(0 {amp} {f_tone} 0)

.option method=gear
.save v(padp) v(padn) i(vamp) i(vamn)

.control
tran $&t_step $&t_stop 0 $&t_step

* WAVEFORM FOR SETTLE.PY
linearize i(vamp) i(vamn) v(padp) v(padn)
let iout_ma = (i(vamp) - i(vamn))*1e3
let vpad_mv = (v(padp) - v(padn))*1e3
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt iout_ma vpad_mv
echo "f_tone = $&f_tone" > settle_events.txt
echo "range_up_start = $&t_up" >> settle_events.txt
echo "range_up_stop = $&t_down" >> settle_events.txt
echo "range_down_start = $&t_down" >> settle_events.txt
echo "range_down_stop = $&t_stop" >> settle_events.txt
.endc
.end
