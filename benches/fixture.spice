* SOURCE
* 100 ohm differential, floating in common mode; the deck drives ep against en and places the
* macro as xdut between the pads, the outputs, range_hi, iref and vdd
* rsource is one side's share; records set it to 1e9 (open) and 1e-3 (shorted) with --at
.param rsource=50
rsp ep srcp {rsource}
rsn en srcn {rsource}

* BOND WIRES
lbwp srcp bwp 1.6n
rbwp bwp padp 1
lbwn srcn bwn 1.6n
rbwn bwn padn 1

* PADS
* on the die side of the bond wire; the pad voltage defines Gm
cpadp padp 0 200f
cpadn padn 0 200f

* MIXER LOADS
* 10 pF MIM in series with 50 ohm rppd; the ammeters read the output currents
vamp outp ldp 0
xrldp ldp lcp 0 rppd w=10u l=1.65u b=0
xcldp lcp 0 cap_cmim w=81.6u l=81.6u
vamn outn ldn 0
xrldn ldn lcn 0 rppd w=10u l=1.65u b=0
xcldn lcn 0 cap_cmim w=81.6u l=81.6u

* REFERENCE CURRENT
* ideal 100 uA into the pin, with 1 MOhm across the source
riref 0 iref 1meg
