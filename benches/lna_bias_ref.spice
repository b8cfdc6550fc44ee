lna_bias reference bench: the bias block alone, enabled, on an ideal IREF
* Rows iref_headroom and i_bias, on lna_bias alone: en at vdd, an ideal 470 uA from vdd into
* iref, vb on 1 Gohm (it feeds only M1's gate through Riso), vbb into Mbf and Mbb alone. The
* mirror's input devices sit in lna_core: here Mb and Mn are copies of them with their sources
* at ground, as M1's source is 20 mV or so above it.
*   iref_headroom_v = vdd - v(iref): the reference's compliance at the pin
*   vb_v, vcas_v, vbb_v: the bias voltages
*   i_bias_ua = the supply current less IREF: Mn's (Mpd's), Mpc's and Mpx's copies, in uA
* Supply, enable, reference and loads
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref vdd iref 470u
Rvb vb 0 1G
* Mb and Mn: lna_core's, rfmode=1 as there
Xmb x mirror 0 0 sg13_lv_nmos w=8u l=0.13u ng=8 rfmode=1
Xmn y mirror 0 0 sg13_lv_nmos w=3u l=0.13u ng=3 rfmode=1
* The gain mode: lowgain at 0 V (high gain) or at vdd, set by `at`
.param lowgain=0
Vlg lowgain 0 {lowgain*vdd}
Xdut iref en lowgain enb vb vcas vcash vcasl vbb mirror x y vdd 0 lna_bias

.control
op
let hr = v(vdd) - v(iref)
echo "iref_headroom_v = $&hr"
let vbv = v(vb)
echo "vb_v = $&vbv"
let vcv = v(vcas)
echo "vcas_v = $&vcv"
let vbbv = v(vbb)
echo "vbb_v = $&vbbv"
let ib = (-i(Vdd) - 470e-6) * 1e6
echo "i_bias_ua = $&ib"
.endc
.end
