.include gm_in.spice
.include gm_fb.spice
.include gm_out.spice
.include cmfb.spice
.include bias.spice

.subckt kitemirror inp inn outp outn range_hi iref vdd vss
xcore inp inn outp outn range_hi iref vdd vss int_p int_n int_p int_n vcmfb vcmfb vsrv vsrv kitemirror_core
.ends

* The loop benches break the boost loop at int (gm_in side int_p, gm_fb side int_fb_p), the
* output common-mode loop at vcmfb (cmfb side vcmfb, load side vcm_ld) and the input servo at
* vsrv (amplifier side vsrv, load side vsrv_ld); kitemirror closes all three.
.subckt kitemirror_core inp inn outp outn range_hi iref vdd vss int_p int_n int_fb_p int_fb_n vcmfb vcm_ld vsrv vsrv_ld
xin inp inn int_p int_n vbi en vdd vss gm_in
xfb int_fb_p int_fb_n g_p g_n inp inn vbi vb1 vg23 vbt vbp vsrv vsrv_ld vdd vss gm_fb
xout g_p g_n outp outn range_hi vbt vbp vcm_ld vdd vss gm_out
xcmfb outp outn vb1 vcmfb vbt vdd vss cmfb
xbias iref vb1 vg23 vbt vbp en vdd vss bias

* WIRE LOADS
* The routes between the drawn blocks: each is its drawn length (layout/kitemirror.tcl writes
* them to build/layout/routes.txt) at 0.1174 fF/um, the mean that the extracted macro shows
* on these eight routes beyond what its blocks' own extractions hold.
xwinp inp vss cparasitic c=71.5f
xwinn inn vss cparasitic c=74.4f
xwintp int_p vss cparasitic c=55.3f
xwintn int_n vss cparasitic c=55.2f
xwgp g_p vss cparasitic c=58.0f
xwgn g_n vss cparasitic c=58.1f
xwoutp outp vss cparasitic c=95.6f
xwoutn outn vss cparasitic c=98.3f
.ends
