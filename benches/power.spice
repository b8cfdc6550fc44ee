Thurn power bench: supply power from a settled transient, the reference current included
* Rows power, power_mismatch. IREF comes from the board's reference (iref_source), which draws
* it from vdd, so p_mw counts it. Also M1's and M4's currents, the reference's headroom, and M1's
* and M4's drain-source voltages (headroom at ss).
*   i_core_ma = M1's drain current: Ls's feed current less the mirror's Mb and Mn, whose sources
*               sit on M1's source
*   i_m4_ma   = the follower's sink M4's drain current
.include benches/spec_fixture.spice
.include benches/board.spice
.include cells/thurn_core.spice
.include cells/thurn.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* The board's reference: 470 uA, swept by `--at iref=...` for the datasheet's IREF range
.param iref=470u
Xref vdd iref iref_source iref={iref}
Xrs rfin_s 0 source_50
Xbrd rfin_s rfin board_in
Xpad rfin 0 rf_pad
* The gain mode: lowgain at 0 V (high gain, the specification's mode) or at vdd, set by `at`
.param lowgain=0
Vlg lowgain 0 {lowgain*vdd}
Xdut rfin rfout en lowgain iref vdd 0 thurn
Xrl rfout 0 load_50
Xmix rfout 0 mixer_in

.control
save i(vdd) v(vdd) i(l.xdut.lfs) v(iref) v(xdut.xc.xcore.n1) v(xdut.src) v(xdut.xc.xbuf.sf)
save @n.xdut.xc.xcore.xmb.nsg13_lv_nmos[ids] @n.xdut.xc.xcore.xmn.nsg13_lv_nmos[ids]
save @n.xdut.xc.xbuf.xm4.nsg13_lv_nmos[ids]
tran 10n 20u
meas tran idd avg i(vdd) from=18u to=20u
meas tran vddv avg v(vdd) from=18u to=20u
meas tran icore avg i(l.xdut.lfs) from=18u to=20u
meas tran vref avg v(iref) from=18u to=20u
meas tran vdsm1 avg v(xdut.xc.xcore.n1) from=18u to=20u
meas tran vsrc avg v(xdut.src) from=18u to=20u
meas tran vsf avg v(xdut.xc.xbuf.sf) from=18u to=20u
meas tran imb avg @n.xdut.xc.xcore.xmb.nsg13_lv_nmos[ids] from=18u to=20u
meas tran imn avg @n.xdut.xc.xcore.xmn.nsg13_lv_nmos[ids] from=18u to=20u
meas tran im4 avg @n.xdut.xc.xbuf.xm4.nsg13_lv_nmos[ids] from=18u to=20u
let p = -idd * vddv * 1000
echo "p_mw = $&p"
let ic = (icore - imb - imn) * 1000
echo "i_core_ma = $&ic"
let hr = vddv - vref
echo "iref_headroom_v = $&hr"
let vds1 = vdsm1 - vsrc
echo "vds_m1_v = $&vds1"
echo "vds_m4_v = $&vsf"
let i4 = im4 * 1000
echo "i_m4_ma = $&i4"
.endc
.end
