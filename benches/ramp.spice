* kitemirror power-up on a slow supply ramp, high range
.include ../circuits/kitemirror.spice
.include fixture.spice
xdut padp padn outp outn range_hi iref vdd 0 kitemirror

.param vdd=1.2
* t_step is the grid that ripple.py reads and t_max the largest simulator step. A 5 ns t_max gave
* the ripple within 0.5 % of a 1 ns one at tt, because the step shrinks anyway once it oscillates.
.param t_ramp=20u t_hold=2u t_step=0.5n t_max=5n
.csparam t_ramp={t_ramp} t_hold={t_hold} t_stop={t_ramp + t_hold} t_step={t_step} t_max={t_max}

* POWER-UP
* A 50 ns ramp passes below the supply range too fast for an oscillation to build up, so vdd and
* iref take 20 us here.
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
* iiref stands between ground and the pin, so its current is not in vdd's
iiref 0 iref pwl(0 0 {t_ramp} 100u)
rrange vdd range_hi 200
vsig ep en dc 0

.option method=gear
.save v(vdd) i(vdd)

.control
tran $&t_step $&t_stop 0 $&t_max
let idd_ma = -i(vdd)*1e3
meas tran ramp_idd_final_ma avg idd_ma from=$&t_ramp to=$&t_stop
let ramp_vdd_end_v = v(vdd)[length(time) - 1]
print ramp_vdd_end_v

* WAVEFORM FOR RIPPLE.PY
linearize v(vdd) i(vdd)
let idd_ma = -i(vdd)*1e3
let vdd_v = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata ramp_wave.txt idd_ma vdd_v
echo "t_ramp = $&t_ramp" > ramp_times.txt
echo "t_hold = $&t_hold" >> ramp_times.txt
.endc
.end
