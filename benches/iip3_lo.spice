* kitemirror two-tone IIP3, low range
.include ../circuits/kitemirror.spice
.include fixture.spice
xdut padp padn outp outn range_hi iref vdd 0 kitemirror

.param vdd=1.2
.param range_v=0
.param tone_dbm=-25 f1=2.0e9 f2=2.5e9
* open-circuit peak of one tone across the 100 ohm source
.param tone_v={sqrt(8*100*1e-3*pow(10, tone_dbm/10))}
.csparam tone_dbm={tone_dbm}
.csparam f1={f1}
.csparam f2={f2}

vdd vdd 0 {vdd}
iiref 0 iref 100u
vrange range_hi 0 {range_v}
vtone1 ep mid dc 0 sin(0 {tone_v} {f1})
vtone2 mid en dc 0 sin(0 {tone_v} {f2})

.control
save padp padn vamp#branch vamn#branch

* TWO TONES
* The tones' turn-on decays with the 165 MHz Cc-Rg corner, so data are kept from 16 ns over four
* 2 ns periods; iip3.py fails the run if the first and last periods differ by more than 1 %. The
* window must stay a whole number of 2 ns periods. A 4 ps step gave IIP3 within 0.01 dB of a 1 ps
* step on an earlier sizing.
tran 5p 24n 16n 4p
let iout_ma = (i(vamp) - i(vamn))*1e3
let vpad_mv = (v(padp) - v(padn))*1e3
let vpad_cm_mv = (v(padp) + v(padn))/2*1e3
meas tran iout_pp_ma pp iout_ma from=16n to=24n
meas tran vpad_pp_mv pp vpad_mv from=16n to=24n
meas tran vpad_cm_pp_mv pp vpad_cm_mv from=16n to=24n

* WAVEFORM AND TONES
linearize i(vamp) i(vamn) v(padp) v(padn)
let iout_diff = i(vamp) - i(vamn)
let vpad_diff = v(padp) - v(padn)
set wr_singlescale
set wr_vecnames
wrdata iip3_wave.txt iout_diff vpad_diff
echo "tone_dbm = $&tone_dbm" > iip3_tones.txt
echo "f1 = $&f1" >> iip3_tones.txt
echo "f2 = $&f2" >> iip3_tones.txt
.endc
.end
