* kitemirror noise figure, 0.1 to 4 GHz, high range
.include ../circuits/kitemirror.spice
.include fixture.spice
xdut padp padn outp outn range_hi iref vdd 0 kitemirror

.param vdd=1.2
vdd vdd 0 {vdd}
iiref 0 iref 100u
vrange range_hi 0 {vdd}
vsig ep en dc 0 ac 1

* DIFFERENTIAL OUTPUT CURRENT
* v(dout) = i(vamp) - i(vamn) through 1 ohm transresistances, so its noise is in A^2/Hz
hdoutp dout dmid vamp 1
hdoutn 0 dmid vamn 1

* KLU gives wrong .noise results in this ngspice
.option sparse

.control
* SOURCE AT 290 K
* The device temperature reads -273.15 before the first analysis, so take it after an op.
op
let tc = @rsp[temp]
let dt = 16.85 - tc
alter @rsp[dtemp] = dt
let tc = @rsn[temp]
let dt = 16.85 - tc
alter @rsn[dtemp] = dt

noise v(dout) vsig dec 10 1e8 4e9 1
setplot noise1

* TOTALS
* The per-device entries are densities in A/sqrt(Hz); powers add.
let total = onoise_spectrum^2
let loads = onoise_n.xrldp.nr1^2 + onoise_n.xrldn.nr1^2
let power_source = onoise_rsp^2 + onoise_rsn^2
let power_fixture = onoise_rbwp^2 + onoise_rbwn^2 + onoise_r.xcldp.r1^2 + onoise_r.xcldn.r1^2 + onoise_riref^2
let rest = total - loads
let nf_db = 10*log10(rest/power_source)

* CURVE
set wr_singlescale
set wr_vecnames
wrdata nf_curve.txt nf_db

* AT 1 GHZ
* meas does not work on a noise plot, so the figures are read at the sweep's eleventh point,
* which is 1 GHz. If a change of sweep moves that point, the deck prints an error instead.
let at_1g = 10
if abs(frequency[at_1g] - 1e9) < 1
  let nf_1g_db = nf_db[at_1g]
  let share_source_pct = 100*power_source[at_1g]/rest[at_1g]
  let share_fixture_pct = 100*power_fixture[at_1g]/rest[at_1g]
  print nf_1g_db
  print share_source_pct
  print share_fixture_pct
else
  echo Error: the noise sweep has no point at 1 GHz
end
.endc
.end
