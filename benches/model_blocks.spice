* kitemirror model parameters: small-signal blocks at 1 GHz, both ranges
.include ../circuits/kitemirror.spice

.param vdd=1.2
.param f_corner=200e6 f_main=1e9
.csparam f_corner={f_corner}
.csparam f_main={f_main}
vdd vdd 0 {vdd}

* Three copies of the macro's core, each with one break. Every drive goes through 1 F, which is a
* short at 50 MHz and above and leaves each node at the operating point that the circuit sets.

* FORWARD PATH AND INPUT ADMITTANCE
* Pads driven, boost loop closed at int: gm2 feeds its current into the drive, so A_V, the Cc-Rg
* coupling and the input admittance are read with the loop open and gm_in under its real load.
xa a_padp a_padn a_outp a_outn a_range a_iref vdd 0 a_intp a_intn a_intp a_intn a_vcmfb a_vcmfb a_vsrv a_vsrv kitemirror_core
ia 0 a_iref 100u
va_range a_range 0 {vdd}
va_p a_srcp 0 dc 0 ac 0.5
va_n a_srcn 0 dc 0 ac 0.5 180
ca_p a_srcp a_padp 1
ca_n a_srcn a_padn 1
* outputs shorted through ammeters
ca_op a_outp a_sop 1
ca_on a_outn a_son 1
vma_op a_sop 0 0
vma_on a_son 0 0

* FEEDBACK CELL
* gm_fb's side of int driven, pads shorted: the pads' current over v(g) is gm2 alone
xb b_padp b_padn b_outp b_outn vdd b_iref vdd 0 b_intp b_intn b_fbp b_fbn b_vcmfb b_vcmfb b_vsrv b_vsrv kitemirror_core
ib 0 b_iref 100u
vb_p b_fbp 0 dc 0 ac 0.5
vb_n b_fbn 0 dc 0 ac 0.5 180
cb_p b_padp b_sp 1
cb_n b_padn b_sn 1
vmb_p b_sp 0 0
vmb_n b_sn 0 0
cb_op b_outp b_sop 1
cb_on b_outn b_son 1
vmb_op b_sop 0 0
vmb_on b_son 0 0

* OUTPUT NODE
* outputs driven, pads shorted so that gm3's gates stay still
xc c_padp c_padn c_outp c_outn c_range c_iref vdd 0 c_intp c_intn c_intp c_intn c_vcmfb c_vcmfb c_vsrv c_vsrv kitemirror_core
ic 0 c_iref 100u
vc_range c_range 0 {vdd}
cc_p c_padp c_sp 1
cc_n c_padn c_sn 1
vmc_p c_sp 0 0
vmc_n c_sn 0 0
vc_op c_sop 0 dc 0 ac 0.5
vc_on c_son 0 dc 0 ac 0.5 180
cc_op c_sop c_outp 1
cc_on c_son c_outn 1

.control
save a_padp a_padn a_intp a_intn xa.g_p xa.g_n va_p#branch va_n#branch vma_op#branch vma_on#branch
+ xb.g_p xb.g_n vmb_p#branch vmb_n#branch c_outp c_outn vc_op#branch vc_on#branch

echo "f_corner = $&f_corner"
echo "f_main = $&f_main"

* HIGH RANGE
* every ratio is differential over differential; currents are taken into the macro
ac lin 1 $&f_corner $&f_corner
let cc = (v(xa.g_p) - v(xa.g_n))/(v(a_intp) - v(a_intn))
let cc_corner_re = real(cc)
let cc_corner_im = imag(cc)
print cc_corner_re cc_corner_im

ac lin 1 $&f_main $&f_main
let av = (v(a_intp) - v(a_intn))/(v(a_padp) - v(a_padn))
let cc = (v(xa.g_p) - v(xa.g_n))/(v(a_intp) - v(a_intn))
let vg_over_pad = (v(xa.g_p) - v(xa.g_n))/(v(a_padp) - v(a_padn))
let yin_open = -i(va_p)/v(a_padp)
let g3 = (i(vma_op) - i(vma_on))/(v(xa.g_p) - v(xa.g_n))
let g2 = (i(vmb_n) - i(vmb_p))/(v(xb.g_p) - v(xb.g_n))
let yout = -i(vc_op)/v(c_outp)
let av_re = real(av)
let av_im = imag(av)
let cc_re = real(cc)
let cc_im = imag(cc)
let vg_over_pad_re = real(vg_over_pad)
let vg_over_pad_im = imag(vg_over_pad)
let yin_open_re = real(yin_open)
let yin_open_im = imag(yin_open)
let g3_hi_re = real(g3)
let g3_hi_im = imag(g3)
let g2_re = real(g2)
let g2_im = imag(g2)
let yout_hi_re = real(yout)
let yout_hi_im = imag(yout)
print av_re av_im cc_re cc_im vg_over_pad_re vg_over_pad_im yin_open_re yin_open_im
print g3_hi_re g3_hi_im g2_re g2_im yout_hi_re yout_hi_im

* LOW RANGE
alter va_range dc = 0
alter vc_range dc = 0
ac lin 1 $&f_main $&f_main
let g3 = (i(vma_op) - i(vma_on))/(v(xa.g_p) - v(xa.g_n))
let yout = -i(vc_op)/v(c_outp)
let g3_lo_re = real(g3)
let g3_lo_im = imag(g3)
let yout_lo_re = real(yout)
let yout_lo_im = imag(yout)
print g3_lo_re g3_lo_im yout_lo_re yout_lo_im
.endc
.end
