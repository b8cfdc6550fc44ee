lna_buf gain bench: the follower's gain at 5.9 GHz into the mixer, and M4's current
* Rows gain and i_m4, on lna_buf alone, biased as in the LNA: in at vdd (M3's gate sits there
* through Ld), enb low, vbb from a copy of lna_bias's Mbf over Mbb on 125 uA; out into 50 ohm
* beside the mixer's input, as in the sp bench.
*   gain_db  = 20 log10 |V(out) / V(in)| at 5.9 GHz
*   i_m4_ma  = the block's supply current, M4's drain current (out is AC-coupled)
.include benches/spec_fixture.spice

* Supply, input and enable
Vdd vdd 0 {vdd}
Vin in 0 dc {vdd} ac 1
Ven enb 0 0
* Mbb's copy and its feed, apart from the block's supply
Vdb vdb 0 {vdd}
Ibb vdb vbb 125u
* Mbf: lna_bias's replica of M3, gate at the supply as M3's; the diode from its drain
Xmbf vbb vdb z 0 sg13_lv_nmos w=3u l=0.13u ng=3
* Mbb: one 14 um finger of M4's 32, 4 mA at 125 uA, its drain (z) at M4's
Xmbb z vbb 0 0 sg13_lv_nmos w=14u l=0.5u ng=1
* Cbb: lna_bias's 2 x 1 pF, ideal here
Cbb vbb 0 2p
* Block and load
Xdut in out vbb enb vdd 0 lna_buf
Xrl out 0 load_50
Xmix out 0 mixer_in

.control
op
let im4 = -i(Vdd) * 1e3
echo "i_m4_ma = $&im4"
ac lin 1 5.9e9 5.9e9
let g = db(v(out) / v(in))
echo "gain_db = $&g"
.endc
.end
