* Ideal stand-in for kitemirror, for the benches' known-answer tests

* ANSWERS
* Gm 40 mS in the high range and 20 mS in the low one, from pad voltage to i(outp) - i(outn)
.param ideal_gm_hi=40m ideal_gm_lo=20m
* vb1 0.5 V, inputs 50 mV (high) and 30 mV (low) above it, outputs 80 mV above it
.param ideal_vb1=0.5 ideal_vin_hi=0.55 ideal_vin_lo=0.53 ideal_vout=0.58
* 2 mA from vdd, and 10 kOhm on the iref pin
.param ideal_idd=2m ideal_riref=10k
* en turns at 0.3 V on the iref pin, about 30 uA, both ways
.param ideal_trip=0.3
* noise cell n gives first + step*(n - 1) units of 1.6576e-17*(2*0.3m)^2 A^2/Hz at 27 C
.param ideal_noise=0.3m ideal_noise_first=1 ideal_noise_step=1

.subckt kitemirror inp inn outp outn range_hi iref vdd vss
xcore inp inn outp outn range_hi iref vdd vss int_p int_n int_p int_n vcmfb vcmfb vsrv vsrv kitemirror_core
.ends

.subckt kitemirror_core inp inn outp outn range_hi iref vdd vss int_p int_n int_fb_p int_fb_n vcmfb vcm_ld vsrv vsrv_ld
vb1 vb1 vss {ideal_vb1}

* RANGE DECODE
bhigh high vss v = v(range_hi) > 0.5*v(vdd) ? 1 : 0

* INPUT MATCH
* noiseless, so the source and the noise cells below set the noise figure alone
bvin vin_dc vss v = v(high) > 0.5 ? {ideal_vin_hi} : {ideal_vin_lo}
rtp inp vin_dc 50 noisy=0
rtn inn vin_dc 50 noisy=0

* TRANSCONDUCTANCE
* half the differential Gm on each side, so i(outp) - i(outn) = Gm v(inp, inn)
bgp vss outp i = 0.5*(v(high) > 0.5 ? {ideal_gm_hi} : {ideal_gm_lo})*v(inp, inn)
bgn outn vss i = 0.5*(v(high) > 0.5 ? {ideal_gm_hi} : {ideal_gm_lo})*v(inp, inn)

* OUTPUT COMMON MODE
vout_dc vout_dc vss {ideal_vout}
rop outp vout_dc 100k noisy=0
ron outn vout_dc 100k noisy=0

* SUPPLY AND REFERENCE
isup vdd vss {ideal_idd}
riref_pin iref vss {ideal_riref} noisy=0
bdetect en vss v = v(vdd)*(0.5 + 0.5*tanh(2000*(v(iref) - {ideal_trip})))

* LOOP PORTS
rintp int_p vss 1meg noisy=0
rintn int_n vss 1meg noisy=0
rcmfb vcmfb vss 1meg noisy=0
rsrv vsrv vss 1meg noisy=0

* NOISE CELLS
* one cell per group of the noise_shares bench, at a path that the group lists, each with its own units
xin outp outn vss ideal_in
xfb outp outn vss ideal_fb
xout outp outn vss ideal_out
xcmfb outp outn vss ideal_cmfb
xbias outp outn vss ideal_bias
.ends

* The open 1 kOhm resistor gives 4kTR, and the two sources turn it into 2*gain of differential
* output current. It is a CMC resistor named like the one inside rppd, so the noise_shares bench finds it.
.subckt ideal_noise_cell outp outn vss units=1
nr1 nz vss vss dt ideal_res w=1u l=1u
gnp vss outp nz vss {ideal_noise*sqrt(ideal_noise_first + ideal_noise_step*(units - 1))}
gnn outn vss nz vss {ideal_noise*sqrt(ideal_noise_first + ideal_noise_step*(units - 1))}
.ends

.model ideal_res r3_cmc rsh=1000

.subckt ideal_in outp outn vss
xm1p outp outn vss ideal_noise_cell units=1
xrintp outp outn vss ideal_noise_cell units=2
xm5n outp outn vss ideal_noise_cell units=3
xrbn outp outn vss ideal_noise_cell units=4
.ends

.subckt ideal_fb outp outn vss
xrdeg outp outn vss ideal_noise_cell units=5
xmtn outp outn vss ideal_noise_cell units=6
xrlp outp outn vss ideal_noise_cell units=7
xrgn outp outn vss ideal_noise_cell units=8
xmsb outp outn vss ideal_noise_cell units=9
.ends

.subckt ideal_out outp outn vss
xman outp outn vss ideal_noise_cell units=10
xmlbp outp outn vss ideal_noise_cell units=11
.ends

.subckt ideal_cmfb outp outn vss
xrsp outp outn vss ideal_noise_cell units=12
.ends

.subckt ideal_bias outp outn vss
xmref outp outn vss ideal_noise_cell units=13
.ends
