* kitemirror operating point and stack headroom, high range
.include ../circuits/kitemirror.spice
.include fixture.spice
xdut padp padn outp outn range_hi iref vdd 0 kitemirror

.param vdd=1.2
vdd vdd 0 {vdd}
iiref 0 iref 100u
vrange range_hi 0 {vdd}
vsig ep en dc 0

.control
op
let i1_ma = @n.xdut.xcore.xin.xm1p.nsg13_lv_nmos[ids]*1e3
print i1_ma

* HEADROOM
* drain voltage above saturation, mV, of each stack device
let hr_gm1_mv = (abs(@n.xdut.xcore.xin.xm1p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xin.xm1p.nsg13_lv_nmos[vdss]))*1e3
let hr_gm2_pair_mv = (abs(@n.xdut.xcore.xfb.xm2p.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xfb.xm2p.nsg13_lv_nmos[vdss]))*1e3
let hr_gm2_tail_mv = (abs(@n.xdut.xcore.xfb.xmtp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xfb.xmtp.nsg13_lv_nmos[vdss]))*1e3
let hr_gm2_load_mv = (abs(@n.xdut.xcore.xfb.xmcp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xfb.xmcp.nsg13_lv_pmos[vdss]))*1e3
let hr_gm3_pair_mv = (abs(@n.xdut.xcore.xout.xmap.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xout.xmap.nsg13_lv_nmos[vdss]))*1e3
let hr_gm3_tail_mv = (abs(@n.xdut.xcore.xout.xmtap.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xout.xmtap.nsg13_lv_nmos[vdss]))*1e3
let hr_gm3_load_mv = (abs(@n.xdut.xcore.xout.xmlap.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xout.xmlap.nsg13_lv_pmos[vdss]))*1e3
let hr_cmfb_tail_mv = (abs(@n.xdut.xcore.xcmfb.xmet.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xcmfb.xmet.nsg13_lv_nmos[vdss]))*1e3
let hr_servo_tail_mv = (abs(@n.xdut.xcore.xfb.xmst.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xfb.xmst.nsg13_lv_nmos[vdss]))*1e3
let hr_cmfb_pair_mv = (abs(@n.xdut.xcore.xcmfb.xmeb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xcmfb.xmeb.nsg13_lv_nmos[vdss]))*1e3
let hr_cmfb_out_mv = (abs(@n.xdut.xcore.xcmfb.xmso.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xcmfb.xmso.nsg13_lv_nmos[vdss]))*1e3
print hr_gm1_mv hr_gm2_pair_mv hr_gm2_tail_mv hr_gm2_load_mv hr_gm3_pair_mv hr_gm3_tail_mv hr_gm3_load_mv hr_cmfb_tail_mv hr_servo_tail_mv
print hr_cmfb_pair_mv hr_cmfb_out_mv

* LEAST HEADROOM
set stack = ( gm1 gm2_pair gm2_tail gm2_load gm3_pair gm3_tail gm3_load cmfb_tail servo_tail cmfb_pair cmfb_out )
let hr_least_mv = hr_gm1_mv
set hr_least = gm1
foreach device $stack
  let hr = hr_{$device}_mv
  if hr < hr_least_mv
    let hr_least_mv = hr
    set hr_least = $device
  end
end
print hr_least_mv
echo "note: least headroom in $hr_least"
.endc
.end
