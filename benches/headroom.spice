* kitemirror operating point and stack headroom, both ranges
.include ../circuits/kitemirror.spice
.include fixture.spice
xdut padp padn outp outn range_hi iref vdd 0 kitemirror

.param vdd=1.2
vdd vdd 0 {vdd}
iiref 0 iref 100u
vrange range_hi 0 {vdd}
vsig ep en dc 0

.control
* STACK DEVICES
* group, instance under xdut.xcore, channel, side, branch of gm_out (- where there is none); setcs
* keeps the branch letters in capitals for the note
setcs stack = ( gm1 xin.xm1p nmos p - )
setcs stack = ( $stack gm1 xin.xm1n nmos n - )
setcs stack = ( $stack gm2_pair xfb.xm2p nmos p - )
setcs stack = ( $stack gm2_pair xfb.xm2n nmos n - )
setcs stack = ( $stack gm2_tail xfb.xmtp nmos p - )
setcs stack = ( $stack gm2_tail xfb.xmtn nmos n - )
setcs stack = ( $stack gm2_load xfb.xmcp pmos p - )
setcs stack = ( $stack gm2_load xfb.xmcn pmos n - )
setcs stack = ( $stack gm3_pair xout.xmap nmos p A )
setcs stack = ( $stack gm3_pair xout.xman nmos n A )
setcs stack = ( $stack gm3_pair xout.xmbp nmos p B )
setcs stack = ( $stack gm3_pair xout.xmbn nmos n B )
setcs stack = ( $stack gm3_tail xout.xmtap nmos p A )
setcs stack = ( $stack gm3_tail xout.xmtan nmos n A )
setcs stack = ( $stack gm3_tail xout.xmtbp nmos p B )
setcs stack = ( $stack gm3_tail xout.xmtbn nmos n B )
setcs stack = ( $stack gm3_load xout.xmlap pmos p A )
setcs stack = ( $stack gm3_load xout.xmlan pmos n A )
setcs stack = ( $stack gm3_load xout.xmlbp pmos p B )
setcs stack = ( $stack gm3_load xout.xmlbn pmos n B )
setcs stack = ( $stack gm3_cmfb_load xout.xmcap pmos p A )
setcs stack = ( $stack gm3_cmfb_load xout.xmcan pmos n A )
setcs stack = ( $stack gm3_cmfb_load xout.xmcbp pmos p B )
setcs stack = ( $stack gm3_cmfb_load xout.xmcbn pmos n B )
setcs stack = ( $stack cmfb_tail xcmfb.xmet nmos - - )
setcs stack = ( $stack servo_tail xfb.xmst nmos - - )
setcs stack = ( $stack cmfb_pair xcmfb.xmea nmos a - )
setcs stack = ( $stack cmfb_pair xcmfb.xmeb nmos b - )
setcs stack = ( $stack cmfb_out xcmfb.xmso nmos - - )
set groups = ( gm1 gm2_pair gm2_tail gm2_load gm3_pair gm3_tail gm3_load gm3_cmfb_load cmfb_tail servo_tail cmfb_pair cmfb_out )

* RESULTS
* Results are kept in the const plot, because a vector made in one op's plot is out of reach
* once the next op has run.
setplot const
foreach group $groups
  let hr_{$group}_mv = 1e9
end
let hr_least_hi_mv = 1e9
let hr_least_lo_mv = 1e9
let hr_least_mv = 1e9

setcs branch_off = B
foreach range hi lo
  strcmp low_range $range lo
  set range_name = high
  if $low_range = 0
    set range_name = low
    alter vrange dc = 0
  end
  op

  * OUTPUT DC
  let vout_diff_mv = (v(outp) - v(outn))*1e3
  set range_plot = $curplot
  setplot const
  let vout_diff_{$range}_mv = {$range_plot}.vout_diff_mv
  if $low_range ne 0
    let i1_ma = @n.xdut.xcore.xin.xm1p.nsg13_lv_nmos[ids]*1e3
  end

  * HEADROOM
  * drain voltage above saturation, mV
  let at = 1
  while at < $#stack
    set group = $stack[$&at]
    let at = at + 1
    set instance = $stack[$&at]
    let at = at + 1
    set channel = $stack[$&at]
    let at = at + 1
    set side = $stack[$&at]
    let at = at + 1
    set branch = $stack[$&at]
    let at = at + 1

    * The low range clamps branch B off, so its devices are not judged there. ngspice's continue
    * left the whole loop from inside an if, hence the flag.
    let judged = 1
    strcmp branch_b $branch $branch_off
    if $low_range = 0
      if $branch_b = 0
        let judged = 0
      end
    end

    if judged
      * A read of a missing device fails but keeps the last value. Each read therefore starts
      * from a reading 1 V into triode, so a missing device can never pass for a good one.
      let vds = 0
      let vdss = 1
      let vds = @n.xdut.xcore.{$instance}.nsg13_lv_{$channel}[vds]
      let vdss = @n.xdut.xcore.{$instance}.nsg13_lv_{$channel}[vdss]
      let hr = (abs(vds) - abs(vdss))*1e3

      let group_least = hr_{$group}_mv
      if hr < group_least
        let hr_{$group}_mv = hr
      end
      let range_least = hr_least_{$range}_mv
      if hr < range_least
        let hr_least_{$range}_mv = hr
      end
      if hr < hr_least_mv
        let hr_least_mv = hr
        set least_group = $group
        set least_instance = $instance
        set least_side = $side
        set least_branch = $branch
        set least_range = $range_name
      end
    end
  end
end

* REPORT
print i1_ma
foreach group $groups
  print hr_{$group}_mv
end
print hr_least_hi_mv hr_least_lo_mv hr_least_mv
print vout_diff_hi_mv vout_diff_lo_mv

set where = "$least_group, $least_instance"
strcmp paired $least_side -
if $paired ne 0
  set where = "$where, $least_side side"
end
strcmp in_gm_out $least_branch -
if $in_gm_out ne 0
  set where = "$where, branch $least_branch"
end
echo "note: least headroom in $where, $least_range range"
.endc
.end
