Thurn bias bench: M1's current against Ls's DC resistance
* Row core_current_ls: the power bench's LNA with Ls's series resistance set by the parameter
* rls (ohm at 27 C, aluminium's temperature coefficient), which the row sets with `at`. The top
* is cells/thurn.spice's but for Ls: its ind_chip (1.0 nH with the fixture's Q-derived 3.71 ohm)
* is written out here as the same 1.0 nH in series with rls, so only the DC resistance changes;
* the benches of the specification's rows keep the fixture's ind_chip. The feeds and Ld are
* thurn.spice's.
*   i_core_ma = M1's drain current: Ls's current less the mirror's Mb and Mn (on M1's source)
*   vsrc_mv   = M1's source above vss
.include benches/spec_fixture.spice
.include benches/board.spice
.include cells/thurn_core.spice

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
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xref vdd iref iref_source
Xrs rfin_s 0 source_50
Xbrd rfin_s rfin board_in
Xpad rfin 0 rf_pad
Xrl rfout 0 load_50
Xmix rfout 0 mixer_in

.control
save i(lfs) v(src) @n.xc.xcore.xmb.nsg13_lv_nmos[ids] @n.xc.xcore.xmn.nsg13_lv_nmos[ids]
tran 10n 20u
meas tran ils avg i(lfs) from=18u to=20u
meas tran imb avg @n.xc.xcore.xmb.nsg13_lv_nmos[ids] from=18u to=20u
meas tran imn avg @n.xc.xcore.xmn.nsg13_lv_nmos[ids] from=18u to=20u
meas tran vs avg v(src) from=18u to=20u
let ic = (ils - imb - imn) * 1000
echo "i_core_ma = $&ic"
let vsm = vs * 1000
echo "vsrc_mv = $&vsm"
.endc
.end
