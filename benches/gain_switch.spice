Thurn gain-step bench: M1's current after each edge of lowgain
* lowgain low (high gain) from 0 to 15 us, the operating point settled; it rises in 20 ns at
* 15 us, stays high to 25 us, falls in 20 ns at 25 us, and stays low to 35 us. M1's current is
* Ls's feed current less the mirror's Mb and Mn (their sources sit on M1's source).
*   t_up_us   = from lowgain's rise until M1's current stays within 1% of its average over
*               23-25 us (low gain), in us
*   t_down_us = the same from lowgain's fall, against its average over 33-35 us (high gain)
*   i_hi_ma, i_lo_ma = M1's current at high gain (33-35 us) and at low gain (23-25 us)
.include benches/spec_fixture.spice
.include benches/board.spice
.include cells/thurn_core.spice
.include cells/thurn.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xref vdd iref iref_source
Xrs rfin_s 0 source_50
Xbrd rfin_s rfin board_in
Xpad rfin 0 rf_pad
Vlg lowgain 0 pwl(0 0 15u 0 15.02u {vdd} 25u {vdd} 25.02u 0)
Xdut rfin rfout en lowgain iref vdd 0 thurn
Xrl rfout 0 load_50
Xmix rfout 0 mixer_in

.control
save v(lowgain) i(l.xdut.lfs)
save @n.xdut.xc.xcore.xmb.nsg13_lv_nmos[ids] @n.xdut.xc.xcore.xmn.nsg13_lv_nmos[ids]
tran 1n 35u 0 1n
let i1 = i(l.xdut.lfs) - @n.xdut.xc.xcore.xmb.nsg13_lv_nmos[ids] - @n.xdut.xc.xcore.xmn.nsg13_lv_nmos[ids]
meas tran ilo avg i1 from=23u to=25u
meas tran ihi avg i1 from=33u to=35u
let eup = abs(i1 - ilo) / ilo
let edn = abs(i1 - ihi) / ihi
meas tran tup_end when eup=0.01 cross=last from=15u to=25u
meas tran tdn_end when edn=0.01 cross=last from=25u to=35u
let tup = (tup_end - 15u) * 1e6
let tdn = (tdn_end - 25u) * 1e6
echo "t_up_us = $&tup"
echo "t_down_us = $&tdn"
let a = ihi * 1000
let b = ilo * 1000
echo "i_hi_ma = $&a"
echo "i_lo_ma = $&b"
.endc
.end
