lna_bias reference bench: the bias block alone, enabled, on an ideal IREF
* Rows iref_headroom and i_bias, on lna_bias alone: en at vdd, an ideal 220 uA from vdd into
* iref, vsl at ground, vb on 1 Gohm (it feeds only M1's gate through Riso), vbb into Mbb alone.
*   iref_headroom_v = vdd - v(iref): the reference's compliance at the pin
*   vb_v, vcas_v, vbb_v: the bias voltages
*   i_bias_ua = the supply current less IREF: Mn's, Mpc's and Mpx's copies, in uA
* Supply, enable, reference and loads
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref vdd iref 220u
Vsl vsl 0 0
Rvb vb 0 1G
Xdut iref en enb vb vcas vbb vsl vdd 0 lna_bias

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
let ib = (-i(Vdd) - 220e-6) * 1e6
echo "i_bias_ua = $&ib"
.endc
.end
