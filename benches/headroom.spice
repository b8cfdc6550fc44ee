Thurn headroom bench: each DC device's drain-source voltage over its saturation voltage
* Rows of the headroom: the power bench's LNA with Ls's DC resistance at rls (2 ohm at 27 C, a
* drawn 1 nH spiral's, where the fixture's ind_chip keeps its Q-derived 3.7 ohm), Ls written out
* as in benches/bias_ls.spice. From a settled transient, PSP's vds less vdss in mV (PMOS: the
* magnitudes), each device's name as in its cell:
*   m1, m2       input device and cascode (lna_core); one instance of each, all share their nets;
*                m2 is an instance of M2a, on in both modes
*   m2b, m2c     an instance of M2b (on at high gain) and of M2c (on at low gain)
*   mb, mn       the mirror's devices beside M1 (lna_core)
*   m3, m4       the follower and its sink (lna_buf)
*   mbc          the mirror's cascode (lna_bias)
*   mbf, mbb     VBB's cascode and M4's mirror device (lna_bias)
*   mpd, mpc, mpx  the PMOS mirror (lna_bias)
.include benches/spec_fixture.spice
.include benches/board.spice
.include cells/thurn_core.spice

.param rls=2
* Top: the core, Ls as 1.0 nH and rls, the feeds and Ld as in cells/thurn.spice
* The gain mode: lowgain at 0 V (high gain, the specification's mode) or at vdd, set by `at`
.param lowgain=0
Vlg lowgain 0 {lowgain*vdd}
Xc rfin src out rfout iref en lowgain vdd 0 thurn_core
Rfs src ls_r 0.15 tc1=3.9e-3
Lfs ls_r ls_a 60p
Cfs ls_a 0 10f
Lls ls_a ls_m 1.0n
Rls ls_m lsg {rls} tc1=3.9e-3
Rgs lsg 0 0.06 tc1=3.9e-3
Rfd out ld_r 0.15 tc1=3.9e-3
Lfd ld_r ld_a 60p
Cfd ld_a 0 10f
XLd vdd ld_a ind_chip l=1.70n

* Supply, reference, board and loads as in the power bench
.param iref=470u
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xref vdd iref iref_source iref={iref}
Xrs rfin_s 0 source_50
Xbrd rfin_s rfin board_in
Xpad rfin 0 rf_pad
Xrl rfout 0 load_50
Xmix rfout 0 mixer_in

.control
* Save vds and vdss of every device listed above
save @n.xc.xcore.xm1_08.nsg13_lv_nmos[vds] @n.xc.xcore.xm1_08.nsg13_lv_nmos[vdss]
save @n.xc.xcore.xm2a_2.nsg13_lv_nmos[vds] @n.xc.xcore.xm2a_2.nsg13_lv_nmos[vdss]
save @n.xc.xcore.xm2b_07.nsg13_lv_nmos[vds] @n.xc.xcore.xm2b_07.nsg13_lv_nmos[vdss]
save @n.xc.xcore.xm2c_07.nsg13_lv_nmos[vds] @n.xc.xcore.xm2c_07.nsg13_lv_nmos[vdss]
save @n.xc.xcore.xmb.nsg13_lv_nmos[vds] @n.xc.xcore.xmb.nsg13_lv_nmos[vdss]
save @n.xc.xcore.xmn.nsg13_lv_nmos[vds] @n.xc.xcore.xmn.nsg13_lv_nmos[vdss]
save @n.xc.xbuf.xm3_1.nsg13_lv_nmos[vds] @n.xc.xbuf.xm3_1.nsg13_lv_nmos[vdss]
save @n.xc.xbuf.xm4.nsg13_lv_nmos[vds] @n.xc.xbuf.xm4.nsg13_lv_nmos[vdss]
save @n.xc.xbias.xmbc.nsg13_lv_nmos[vds] @n.xc.xbias.xmbc.nsg13_lv_nmos[vdss]
save @n.xc.xbias.xmbf.nsg13_lv_nmos[vds] @n.xc.xbias.xmbf.nsg13_lv_nmos[vdss]
save @n.xc.xbias.xmbb.nsg13_lv_nmos[vds] @n.xc.xbias.xmbb.nsg13_lv_nmos[vdss]
save @n.xc.xbias.xmpd.nsg13_lv_pmos[vds] @n.xc.xbias.xmpd.nsg13_lv_pmos[vdss]
save @n.xc.xbias.xmpc.nsg13_lv_pmos[vds] @n.xc.xbias.xmpc.nsg13_lv_pmos[vdss]
save @n.xc.xbias.xmpx.nsg13_lv_pmos[vds] @n.xc.xbias.xmpx.nsg13_lv_pmos[vdss]
tran 10n 20u
* Print each margin in mV, averaged over the settled end
meas tran vds_m1 avg @n.xc.xcore.xm1_08.nsg13_lv_nmos[vds] from=18u to=20u
meas tran vdss_m1 avg @n.xc.xcore.xm1_08.nsg13_lv_nmos[vdss] from=18u to=20u
let sat_m1 = (vds_m1 - vdss_m1) * 1000
echo "sat_m1_mv = $&sat_m1"
meas tran vds_m2 avg @n.xc.xcore.xm2a_2.nsg13_lv_nmos[vds] from=18u to=20u
meas tran vdss_m2 avg @n.xc.xcore.xm2a_2.nsg13_lv_nmos[vdss] from=18u to=20u
let sat_m2 = (vds_m2 - vdss_m2) * 1000
echo "sat_m2_mv = $&sat_m2"
meas tran vds_m2b avg @n.xc.xcore.xm2b_07.nsg13_lv_nmos[vds] from=18u to=20u
meas tran vdss_m2b avg @n.xc.xcore.xm2b_07.nsg13_lv_nmos[vdss] from=18u to=20u
let sat_m2b = (vds_m2b - vdss_m2b) * 1000
echo "sat_m2b_mv = $&sat_m2b"
meas tran vds_m2c avg @n.xc.xcore.xm2c_07.nsg13_lv_nmos[vds] from=18u to=20u
meas tran vdss_m2c avg @n.xc.xcore.xm2c_07.nsg13_lv_nmos[vdss] from=18u to=20u
let sat_m2c = (vds_m2c - vdss_m2c) * 1000
echo "sat_m2c_mv = $&sat_m2c"
meas tran vds_mb avg @n.xc.xcore.xmb.nsg13_lv_nmos[vds] from=18u to=20u
meas tran vdss_mb avg @n.xc.xcore.xmb.nsg13_lv_nmos[vdss] from=18u to=20u
let sat_mb = (vds_mb - vdss_mb) * 1000
echo "sat_mb_mv = $&sat_mb"
meas tran vds_mn avg @n.xc.xcore.xmn.nsg13_lv_nmos[vds] from=18u to=20u
meas tran vdss_mn avg @n.xc.xcore.xmn.nsg13_lv_nmos[vdss] from=18u to=20u
let sat_mn = (vds_mn - vdss_mn) * 1000
echo "sat_mn_mv = $&sat_mn"
meas tran vds_m3 avg @n.xc.xbuf.xm3_1.nsg13_lv_nmos[vds] from=18u to=20u
meas tran vdss_m3 avg @n.xc.xbuf.xm3_1.nsg13_lv_nmos[vdss] from=18u to=20u
let sat_m3 = (vds_m3 - vdss_m3) * 1000
echo "sat_m3_mv = $&sat_m3"
meas tran vds_m4 avg @n.xc.xbuf.xm4.nsg13_lv_nmos[vds] from=18u to=20u
meas tran vdss_m4 avg @n.xc.xbuf.xm4.nsg13_lv_nmos[vdss] from=18u to=20u
let sat_m4 = (vds_m4 - vdss_m4) * 1000
echo "sat_m4_mv = $&sat_m4"
meas tran vds_mbc avg @n.xc.xbias.xmbc.nsg13_lv_nmos[vds] from=18u to=20u
meas tran vdss_mbc avg @n.xc.xbias.xmbc.nsg13_lv_nmos[vdss] from=18u to=20u
let sat_mbc = (vds_mbc - vdss_mbc) * 1000
echo "sat_mbc_mv = $&sat_mbc"

meas tran vds_mbf avg @n.xc.xbias.xmbf.nsg13_lv_nmos[vds] from=18u to=20u
meas tran vdss_mbf avg @n.xc.xbias.xmbf.nsg13_lv_nmos[vdss] from=18u to=20u
let sat_mbf = (vds_mbf - vdss_mbf) * 1000
echo "sat_mbf_mv = $&sat_mbf"
meas tran vds_mbb avg @n.xc.xbias.xmbb.nsg13_lv_nmos[vds] from=18u to=20u
meas tran vdss_mbb avg @n.xc.xbias.xmbb.nsg13_lv_nmos[vdss] from=18u to=20u
let sat_mbb = (vds_mbb - vdss_mbb) * 1000
echo "sat_mbb_mv = $&sat_mbb"
meas tran vds_mpd avg @n.xc.xbias.xmpd.nsg13_lv_pmos[vds] from=18u to=20u
meas tran vdss_mpd avg @n.xc.xbias.xmpd.nsg13_lv_pmos[vdss] from=18u to=20u
let sat_mpd = (abs(vds_mpd) - abs(vdss_mpd)) * 1000
echo "sat_mpd_mv = $&sat_mpd"
meas tran vds_mpc avg @n.xc.xbias.xmpc.nsg13_lv_pmos[vds] from=18u to=20u
meas tran vdss_mpc avg @n.xc.xbias.xmpc.nsg13_lv_pmos[vdss] from=18u to=20u
let sat_mpc = (abs(vds_mpc) - abs(vdss_mpc)) * 1000
echo "sat_mpc_mv = $&sat_mpc"
meas tran vds_mpx avg @n.xc.xbias.xmpx.nsg13_lv_pmos[vds] from=18u to=20u
meas tran vdss_mpx avg @n.xc.xbias.xmpx.nsg13_lv_pmos[vdss] from=18u to=20u
let sat_mpx = (abs(vds_mpx) - abs(vdss_mpx)) * 1000
echo "sat_mpx_mv = $&sat_mpx"
.endc
.end
