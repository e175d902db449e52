* kitemirror noise shares by device group at 1 GHz, high range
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

noise v(dout) vsig lin 1 1e9 1e9 1
setplot noise1

* DEVICE GROUPS
* Each group name is followed by instance paths under xdut.xcore. A path counts with whichever
* kit device it holds (MOS, the rppd's nr1, or the cmim's r1).
set groups = ( gm1 xin.xm1p xin.xm1n xin.xrs1 xin.xmfoot
+ rint xin.xrintp xin.xrintn
+ cmload xin.xm5p xin.xm5n xin.xrs5p xin.xrs5n xin.xrcmp xin.xrcmn xin.xrsh
+ rb xin.xrbp xin.xrbn xin.xcbi
+ gm2 xfb.xm2p xfb.xm2n xfb.xrdeg
+ gm2tail xfb.xmtp xfb.xmtn xfb.xrbt2 xfb.xcbt2
+ gm2load xfb.xrlp xfb.xrln xfb.xmcp xfb.xmcn xfb.xrsp xfb.xrsn
+ coupling xfb.xccp xfb.xccn xfb.xrgp xfb.xrgn
+ servo xfb.xmsa xfb.xmsb xfb.xmst xfb.xmsda xfb.xmsdb xfb.xcsv
+ gm3 xout.xmap xout.xman xout.xrdega xout.xmtap xout.xmtan xout.xmbp xout.xmbn xout.xrdegb xout.xmtbp xout.xmtbn
+ gm3load xout.xmlap xout.xmcap xout.xrlap xout.xmlan xout.xmcan xout.xrlan xout.xmlbp xout.xmcbp xout.xrlbp xout.xmlbn xout.xmcbn xout.xrlbn
+ cmfb xcmfb.xrsp xcmfb.xrsn xcmfb.xcsp xcmfb.xcsn xcmfb.xmea xcmfb.xmeb xcmfb.xmet xcmfb.xmma xcmfb.xmmb xcmfb.xrz xcmfb.xcz
+ xcmfb.xmsp xcmfb.xmsn xcmfb.xmso xcmfb.xmdr xcmfb.xrdr
+ bias xbias.xmref xbias.xcbt xbias.xrbt xbias.xmsc xbias.xmsink xbias.xmpb xbias.xrpb xbias.xcbp xbias.xrbp
+ xbias.xmfs xbias.xmfr xbias.xcfr xbias.xmfs1 xbias.xmfc xbias.xmfv xbias.xmpv1 xbias.xrd1r xbias.xm1r xbias.xrs1r xbias.xcb1
+ xbias.xmpv2 xbias.xmr23 xbias.xrt xbias.xmrt xbias.xcg23 xbias.xmfootr xbias.xmdet xbias.xmhys xbias.xmhyss xbias.xmpull
+ xbias.xcidle xbias.xmi1n xbias.xmi1p xbias.xmi2n xbias.xmi2p xbias.xmi3n xbias.xmi3p
+ xout.xinvn xout.xinvp xout.xtgtn xout.xtgtp xout.xoffn xout.xtgpn xout.xtgpp xout.xoffp xout.xtgcn xout.xtgcp xout.xoffc )

* A name that the noise plot lacks falls back to the const plot, where it reads -1, so that
* a missing device adds nothing and counts as no match.
setplot const
foreach word $groups
  strstr dot $word .
  if $dot >= 0
    let onoise_n.xdut.xcore.{$word}.nsg13_lv_nmos = -1
    let onoise_n.xdut.xcore.{$word}.nsg13_lv_pmos = -1
    let onoise_n.xdut.xcore.{$word}.nr1 = -1
    let onoise_r.xdut.xcore.{$word}.r1 = -1
  end
end
setplot noise1

set names = ( )
foreach word $groups
  strstr dot $word .
  if $dot < 0
    set group = $word
    set names = ( $names $group )
    let power_{$group} = 0
    let found_{$group} = 0
  else
    let d1 = onoise_n.xdut.xcore.{$word}.nsg13_lv_nmos
    let d2 = onoise_n.xdut.xcore.{$word}.nsg13_lv_pmos
    let d3 = onoise_n.xdut.xcore.{$word}.nr1
    let d4 = onoise_r.xdut.xcore.{$word}.r1
    let power_{$group} = power_{$group} + (d1 >= 0)*d1^2 + (d2 >= 0)*d2^2 + (d3 >= 0)*d3^2 + (d4 >= 0)*d4^2
    let found_{$group} = found_{$group} + (d1 >= 0) + (d2 >= 0) + (d3 >= 0) + (d4 >= 0)
  end
end

* TOTALS
* The per-device entries are densities in A/sqrt(Hz); powers add.
let total = onoise_spectrum^2
let loads = onoise_n.xrldp.nr1^2 + onoise_n.xrldn.nr1^2
let power_source = onoise_rsp^2 + onoise_rsn^2
let power_fixture = onoise_rbwp^2 + onoise_rbwn^2 + onoise_r.xcldp.r1^2 + onoise_r.xcldn.r1^2 + onoise_riref^2
let rest = total - loads

* SHARES
let share_source_pct = 100*power_source/rest
let share_fixture_pct = 100*power_fixture/rest
let share_other_pct = 100 - share_source_pct - share_fixture_pct
print share_source_pct
print share_fixture_pct
foreach group $names
  let found = found_{$group}
  if found = 0
    echo "Error: noise group $group matches no device"
  else
    let share_{$group}_pct = 100*power_{$group}/rest
    let share_other_pct = share_other_pct - share_{$group}_pct
    print share_{$group}_pct
  end
end
print share_other_pct
.endc
.end
