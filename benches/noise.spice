* kitemirror noise figure at 1 GHz, high range
.include ../circuits/kitemirror.spice
.include fixture.spice

.param vdd=1.2
vdd vdd 0 {vdd}
iiref 0 iref 100u
vrange range_hi 0 {vdd}
vsig ep en dc 0 ac 1
hamp dout dmid vamp 1
hamn 0 dmid vamn 1

.control
let tc = @rsp[temp]
let dt = 16.85 - tc
alter @rsp[dtemp] = dt
let tc = @rsn[temp]
let dt = 16.85 - tc
alter @rsn[dtemp] = dt
print @rsp[temp] @rsp[dtemp]
noise v(dout) vsig lin 1 1e9 1e9 1
setplot noise1
display
print all
.endc
.end
