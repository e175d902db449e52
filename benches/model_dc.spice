* kitemirror model parameters: cubic terms of gm_in, gm2 and gm3 from DC sweeps
.include ../circuits/kitemirror.spice

.param vdd=1.2
.param pad_span=0.08 gate_span=0.3 points=16
.csparam pad_step={pad_span/points}
.csparam pad_span={pad_span}
.csparam gate_step={gate_span/points}
.csparam gate_span={gate_span}
vdd vdd 0 {vdd}
iiref 0 iref 100u
vrange range_hi 0 {vdd}

* BLOCKS
* Wired as kitemirror_core, with gm2's and gm3's gates reachable. Wire loads do not matter at DC.
xin padp padn int_p int_n vbi en vdd 0 gm_in
xfb int_p int_n g_p g_n padp padn vbi vb1 vg23 vbt vbp vsrv vsrv vdd 0 gm_fb
xout g_p g_n outp outn range_hi vbt vbp vcmfb vdd 0 gm_out
xcmfb outp outn vb1 vcmfb vbt vdd 0 cmfb
xbias iref vb1 vg23 vbt vbp en vdd 0 bias

* DIFFERENTIAL DRIVES
* Each source sets one differential voltage and leaves the common mode to the servo, the CMFB and
* Rg, so every block stays at its operating point. Its current is the differential current.
vpad padp padn dc 0
vgate g_p g_n dc 0
vout outp outn dc 0

.control
save int_p int_n vpad#branch vout#branch
set wr_singlescale
set wr_vecnames

* GM_IN
dc vpad -$&pad_span $&pad_span $&pad_step
let vint = v(int_p) - v(int_n)
wrdata model_gm_in.txt vint

* GM2 AND GM3
* current into the macro at padp less that at padn is -2 i(vpad); at the outputs, out of outp
* less out of outn is 2 i(vout)
dc vgate -$&gate_span $&gate_span $&gate_step
let ifb = -2*i(vpad)
let iout = 2*i(vout)
wrdata model_gm23.txt ifb iout
.endc
.end
