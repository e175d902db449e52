* Ideal stand-in for kitemirror, for the S-parameter and headroom benches' known-answer tests

* ANSWERS
* 75 ohm a side to a node 20 mV above vb1, Gm 40 mS, g at 0.8 of int, 200 ohm on each output
* 30 mV above vb1; gm1 and the gm2 tail in triode, every other probed device saturated
.param sp_rt=75 sp_gm=40m sp_av=5 sp_ratio=0.8 sp_rout=200 sp_vb1=0.5 sp_vin=0.52 sp_vout=0.53

.subckt kitemirror inp inn outp outn range_hi iref vdd vss
xcore inp inn outp outn range_hi iref vdd vss int_p int_n int_p int_n vcmfb vcmfb vsrv vsrv kitemirror_core
.ends

.subckt kitemirror_core inp inn outp outn range_hi iref vdd vss int_p int_n int_fb_p int_fb_n vcmfb vcm_ld vsrv vsrv_ld
vb1 vb1 vss {sp_vb1}

* INPUT MATCH
vin_dc vin_dc vss {sp_vin}
rtp inp vin_dc {sp_rt} noisy=0
rtn inn vin_dc {sp_rt} noisy=0

* BOOST NODES
eintp int_p vss inp inn {sp_av/2}
eintn int_n vss inp inn {-sp_av/2}
egp g_p vss int_p vss {sp_ratio}

* TRANSCONDUCTANCE
gop vss outp inp inn {sp_gm/2}
gon outn vss inp inn {sp_gm/2}
vout_dc vout_dc vss {sp_vout}
rop outp vout_dc {sp_rout} noisy=0
ron outn vout_dc {sp_rout} noisy=0

* PROBED DEVICES
* isolated from the signal path; only their operating points are read
xin vss sp_in
xfb vss sp_fb
xout vss sp_out
xcmfb vss sp_cmfb
.ends

.subckt sp_in vss
vd d vss 0.05
vg g vss 1.0
xm1p d g vss vss sg13_lv_nmos w=10u l=0.13u ng=2
.ends

.subckt sp_fb vss
vd d vss 0.6
vg g vss 0.55
vdt dt vss 0.05
vgt gt vss 1.0
vdd vdd vss 1.2
vdp dp vss 0.3
vgp gp vss 0.6
xm2p d g vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xmtp dt gt vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmst d g vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmcp dp gp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
.ends

.subckt sp_out vss
vd d vss 0.6
vg g vss 0.55
vdd vdd vss 1.2
vdp dp vss 0.3
vgp gp vss 0.6
xmap d g vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xmtap d g vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmlap dp gp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
.ends

.subckt sp_cmfb vss
vd d vss 0.6
vg g vss 0.55
xmet d g vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmeb d g vss vss sg13_lv_nmos w=10u l=1u ng=2
xmso d g vss vss sg13_lv_nmos w=10u l=0.25u ng=2
.ends
