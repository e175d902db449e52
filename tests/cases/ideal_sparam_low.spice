* Ideal stand-in for kitemirror, for the S-parameter and headroom benches' known-answer tests

* ANSWERS
* 30 ohm a side to a node 30 mV below vb1, Gm 25 mS, g at 0.6 of int, 500 ohm on each output
* 40 mV below vb1, with outp 45 mV below outn in the high range and 10 mV above it in the low range
.param sp_rt=30 sp_gm=25m sp_av=5 sp_ratio=0.6 sp_rout=500 sp_vb1=0.5 sp_vin=0.47 sp_vout=0.46
.param sp_vdiff_hi=-0.045 sp_vdiff_lo=0.01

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

* OUTPUT DC
bvoutp vout_p vss v = {sp_vout} + (v(range_hi) > v(vdd)/2 ? {sp_vdiff_hi} : {sp_vdiff_lo})/2
bvoutn vout_n vss v = {sp_vout} - (v(range_hi) > v(vdd)/2 ? {sp_vdiff_hi} : {sp_vdiff_lo})/2
rop outp vout_p {sp_rout} noisy=0
ron outn vout_n {sp_rout} noisy=0

* PROBED DEVICES
* isolated from the signal path; only their operating points are read
xin range_hi vdd vss sp_in
xfb range_hi vdd vss sp_fb
xout range_hi vdd vss sp_out
xcmfb range_hi vdd vss sp_cmfb
.ends

* DRAINS
* Each probed device's drain voltage from its source, V, with range_hi high and then low. The
* gates do not move, so the headroom follows the drain alone. Branch B sits 20 mV from its
* sources in the low range, where the macro switches it off and the bench must not judge it.
* The least headroom lies at branch A's gm3 load on the p side, in the low range (xmlap).
.param drain_m1p_hi=0.6 drain_m1p_lo=0.55 drain_m1n_hi=0.65 drain_m1n_lo=0.5
.param drain_m2p_hi=0.55 drain_m2p_lo=0.25 drain_m2n_hi=0.45 drain_m2n_lo=0.5
.param drain_mtp_hi=0.9 drain_mtp_lo=0.8 drain_mtn_hi=0.85 drain_mtn_lo=0.95
.param drain_mcp_hi=0.48 drain_mcp_lo=0.65 drain_mcn_hi=0.7 drain_mcn_lo=0.6
.param drain_map_hi=0.5 drain_map_lo=0.6 drain_man_hi=0.55 drain_man_lo=0.2
.param drain_mbp_hi=0.45 drain_mbp_lo=0.02 drain_mbn_hi=0.5 drain_mbn_lo=0.02
.param drain_mtap_hi=0.75 drain_mtap_lo=0.7 drain_mtan_hi=0.8 drain_mtan_lo=0.72
.param drain_mtbp_hi=0.78 drain_mtbp_lo=0.02 drain_mtbn_hi=0.85 drain_mtbn_lo=0.02
.param drain_mlap_hi=0.45 drain_mlap_lo=0.05 drain_mlan_hi=0.5 drain_mlan_lo=0.15
.param drain_mlbp_hi=0.55 drain_mlbp_lo=0.02 drain_mlbn_hi=0.4 drain_mlbn_lo=0.02
.param drain_mcap_hi=0.6 drain_mcap_lo=0.55 drain_mcan_hi=0.48 drain_mcan_lo=0.5
.param drain_mcbp_hi=0.6 drain_mcbp_lo=0.02 drain_mcbn_hi=0.58 drain_mcbn_lo=0.02
.param drain_met_hi=0.35 drain_met_lo=0.6 drain_mst_hi=0.6 drain_mst_lo=0.5
.param drain_mea_hi=0.6 drain_mea_lo=0.65 drain_meb_hi=0.32 drain_meb_lo=0.55
.param drain_mso_hi=0.3 drain_mso_lo=0.6

.subckt sp_in range_hi vdd vss
vg g vss 1
bm1p dm1p vss v = v(range_hi) > v(vdd)/2 ? {drain_m1p_hi} : {drain_m1p_lo}
bm1n dm1n vss v = v(range_hi) > v(vdd)/2 ? {drain_m1n_hi} : {drain_m1n_lo}
xm1p dm1p g vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xm1n dm1n g vss vss sg13_lv_nmos w=10u l=0.13u ng=2
.ends

.subckt sp_fb range_hi vdd vss
vg g vss 0.55
vgt gt vss 1
vgp gp vdd -0.6
bm2p dm2p vss v = v(range_hi) > v(vdd)/2 ? {drain_m2p_hi} : {drain_m2p_lo}
bm2n dm2n vss v = v(range_hi) > v(vdd)/2 ? {drain_m2n_hi} : {drain_m2n_lo}
bmtp dmtp vss v = v(range_hi) > v(vdd)/2 ? {drain_mtp_hi} : {drain_mtp_lo}
bmtn dmtn vss v = v(range_hi) > v(vdd)/2 ? {drain_mtn_hi} : {drain_mtn_lo}
bmcp dmcp vss v = v(vdd) - (v(range_hi) > v(vdd)/2 ? {drain_mcp_hi} : {drain_mcp_lo})
bmcn dmcn vss v = v(vdd) - (v(range_hi) > v(vdd)/2 ? {drain_mcn_hi} : {drain_mcn_lo})
bmst dmst vss v = v(range_hi) > v(vdd)/2 ? {drain_mst_hi} : {drain_mst_lo}
xm2p dm2p g vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xm2n dm2n g vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xmtp dmtp gt vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmtn dmtn gt vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmcp dmcp gp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmcn dmcn gp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmst dmst g vss vss sg13_lv_nmos w=10u l=0.5u ng=2
.ends

.subckt sp_out range_hi vdd vss
vg g vss 0.55
vgt gt vss 1
vgp gp vdd -0.6
bmap dmap vss v = v(range_hi) > v(vdd)/2 ? {drain_map_hi} : {drain_map_lo}
bman dman vss v = v(range_hi) > v(vdd)/2 ? {drain_man_hi} : {drain_man_lo}
bmbp dmbp vss v = v(range_hi) > v(vdd)/2 ? {drain_mbp_hi} : {drain_mbp_lo}
bmbn dmbn vss v = v(range_hi) > v(vdd)/2 ? {drain_mbn_hi} : {drain_mbn_lo}
bmtap dmtap vss v = v(range_hi) > v(vdd)/2 ? {drain_mtap_hi} : {drain_mtap_lo}
bmtan dmtan vss v = v(range_hi) > v(vdd)/2 ? {drain_mtan_hi} : {drain_mtan_lo}
bmtbp dmtbp vss v = v(range_hi) > v(vdd)/2 ? {drain_mtbp_hi} : {drain_mtbp_lo}
bmtbn dmtbn vss v = v(range_hi) > v(vdd)/2 ? {drain_mtbn_hi} : {drain_mtbn_lo}
bmlap dmlap vss v = v(vdd) - (v(range_hi) > v(vdd)/2 ? {drain_mlap_hi} : {drain_mlap_lo})
bmlan dmlan vss v = v(vdd) - (v(range_hi) > v(vdd)/2 ? {drain_mlan_hi} : {drain_mlan_lo})
bmlbp dmlbp vss v = v(vdd) - (v(range_hi) > v(vdd)/2 ? {drain_mlbp_hi} : {drain_mlbp_lo})
bmlbn dmlbn vss v = v(vdd) - (v(range_hi) > v(vdd)/2 ? {drain_mlbn_hi} : {drain_mlbn_lo})
bmcap dmcap vss v = v(vdd) - (v(range_hi) > v(vdd)/2 ? {drain_mcap_hi} : {drain_mcap_lo})
bmcan dmcan vss v = v(vdd) - (v(range_hi) > v(vdd)/2 ? {drain_mcan_hi} : {drain_mcan_lo})
bmcbp dmcbp vss v = v(vdd) - (v(range_hi) > v(vdd)/2 ? {drain_mcbp_hi} : {drain_mcbp_lo})
bmcbn dmcbn vss v = v(vdd) - (v(range_hi) > v(vdd)/2 ? {drain_mcbn_hi} : {drain_mcbn_lo})
xmap dmap g vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xman dman g vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xmbp dmbp g vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xmbn dmbn g vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xmtap dmtap gt vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmtan dmtan gt vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmtbp dmtbp gt vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmtbn dmtbn gt vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmlap dmlap gp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmlan dmlan gp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmlbp dmlbp gp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmlbn dmlbn gp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmcap dmcap gp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmcan dmcan gp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmcbp dmcbp gp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmcbn dmcbn gp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
.ends

.subckt sp_cmfb range_hi vdd vss
vg g vss 0.55
bmet dmet vss v = v(range_hi) > v(vdd)/2 ? {drain_met_hi} : {drain_met_lo}
bmea dmea vss v = v(range_hi) > v(vdd)/2 ? {drain_mea_hi} : {drain_mea_lo}
bmeb dmeb vss v = v(range_hi) > v(vdd)/2 ? {drain_meb_hi} : {drain_meb_lo}
bmso dmso vss v = v(range_hi) > v(vdd)/2 ? {drain_mso_hi} : {drain_mso_lo}
xmet dmet g vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xmea dmea g vss vss sg13_lv_nmos w=10u l=1u ng=2
xmeb dmeb g vss vss sg13_lv_nmos w=10u l=1u ng=2
xmso dmso g vss vss sg13_lv_nmos w=10u l=0.25u ng=2
.ends
