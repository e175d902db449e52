* kitemirror model parameters: input-referred noise at 1 GHz, high range
.include ../circuits/kitemirror.spice
.include fixture.spice
xdut padp padn outp outn range_hi iref vdd 0 kitemirror

.param vdd=1.2
.param f_main=1e9
.csparam f_main={f_main}
vdd vdd 0 {vdd}
iiref 0 iref 100u
vrange range_hi 0 {vdd}
vsig ep en dc 0 ac 1

* DIFFERENTIAL OUTPUT CURRENT
hdoutp dout dmid vamp 1
hdoutn 0 dmid vamn 1

* KLU gives wrong .noise results in this ngspice
.option sparse

.control
* SOURCE AT 290 K
op
let tc = @rsp[temp]
let dt = 16.85 - tc
alter @rsp[dtemp] = dt
let tc = @rsn[temp]
let dt = 16.85 - tc
alter @rsn[dtemp] = dt

ac lin 1 $&f_main $&f_main
let gm_main = abs((i(vamp) - i(vamn))/(v(padp) - v(padn)))
set ac_plot = $curplot

noise v(dout) vsig lin 1 $&f_main $&f_main 1
setplot noise1

* INPUT-REFERRED DENSITY
* the macro's own noise at the output, without the source, the fixture and the mixer loads,
* over Gm squared: a differential voltage density at the pads
let total = onoise_spectrum^2
let loads = onoise_n.xrldp.nr1^2 + onoise_n.xrldn.nr1^2
let outside = onoise_rsp^2 + onoise_rsn^2 + onoise_rbwp^2 + onoise_rbwn^2 + onoise_r.xcldp.r1^2 + onoise_r.xcldn.r1^2 + onoise_riref^2
let noise_v_nv = 1e9*sqrt(total - loads - outside)/{$ac_plot}.gm_main
print noise_v_nv
.endc
.end
