* lna_bias: bias of the Thurn LNA
.subckt lna_bias iref en lowgain enb vb vcas vcash vcasl vbb mirror x y vdd vss

* EN inverter: enb for the pull-downs, the VCAS switch and the buffer's supply switch
* xinp: 1 um at L 0.13 um; static logic, gate loads only
xinp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* xinn: 0.5 um at L 0.13 um; static logic, gate loads only
xinn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* The gain step's logic, static CMOS: hon_b low selects high gain (EN high, lowgain low), lon_b
* low selects low gain (EN high, lowgain high); with EN low both stay high
* xlgp, xlgn: lowgain's inverter to lgb; 1 um and 0.5 um at L 0.13 um, gate loads only
xlgp lgb lowgain vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlgn lgb lowgain vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* NAND(en, lgb) to hon_b: PMOS 1 um in parallel, NMOS 1 um in series
xhp1 hon_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xhp2 hon_b lgb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xhn1 hon_b en hs vss sg13_lv_nmos w=1u l=0.13u ng=1
xhn2 hs lgb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* NAND(en, lowgain) to lon_b
xlp1 lon_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlp2 lon_b lowgain vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xln1 lon_b en ls vss sg13_lv_nmos w=1u l=0.13u ng=1
xln2 ls lowgain vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* VCASH and VCASL: each an inverter from vdd, then 10 kohm into its capacitor in lna_core (VCASH
* 4 pF, 40 ns; VCASL 1 pF, 10 ns); charged and discharged through the same RC, so at a lowgain
* edge one gate falls as the other rises
* and n1 is held throughout (a pull-down straight on the gate would drop n1 while the other
* group's gate is still charging); never from VCAS, whose 2 pF would share its charge with M1's
* cascode; EN low holds both inverters' outputs, and so both gates, at 0 V
* xdhp, xdhn: VCASH's driver, 2 um PMOS (it carries gate leakage only), 1 um NMOS
xdhp vh0 hon_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdhn vh0 hon_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* xrh: rppd, 40 squares, 10 kohm, as VCAS's
xrh vh0 vcash vss rppd w=0.5u l=20u b=0
* xdlp, xdln, xrl: VCASL's, the same
xdlp vl0 lon_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdln vl0 lon_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrl vl0 vcasl vss rppd w=0.5u l=20u b=0

* VCAS: the supply through a switch and an RC low-pass
* xpsw: 2 um; on with EN, it carries only gate leakage
xpsw vc0 enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* xrc: rppd, 40 squares, 10 kohm; with Cc an 8 MHz low-pass for supply noise
xrc vc0 vcas vss rppd w=0.5u l=20u b=0
* Cc: 2 x 1 pF MIM; M2's gate at AC ground at the bias
xcc_1 vcas vss cap_cmim w=25.4u l=25.4u
xcc_2 vcas vss cap_cmim w=25.4u l=25.4u
* xncs: 1 um; VCAS to vss in under 1 us with EN low
xncs vcas enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Reference: IREF and Ix into Mbc over Mb (lna_core, beside M1, source on M1's source); the
* iref pin is Mbc's drain, Rx below the mirror's gate
* Mbc: 16 of M2's fingers at its 31 uA/um (ratio 192/16); Mb's Vds follows M1's
xmbc iref vcas x vss sg13_lv_nmos w=16u l=0.13u ng=16
* xnis: 4 um; sinks IREF to vss with EN low, and holds the pin (and through Rx the mirror's gate)
* at 0.13 V or less at ss, 1.08 V and 125 C, so Mn, whose drain meets Mpd's diode, stays off:
* at 2 um the pin rose to 0.9 V there and Mn drew 0.5 mA through Mpd
xnis iref enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* Lift: Ix from Mpx through Rx into the pin holds the mirror's gate Ix Rx above the pin, so the
* pin sits that much lower under vdd; VB is the mirror's gate through Rf-Cf, M1's current its
* copy whatever Ix and Rx are
* Rx: rppd, 7 squares of 0.5 um, 1.9 kohm: 50 mV at Ix 26 uA, the pin's margin under vdd; with
* Cfol it also keeps the pin's outside capacitance off the mirror's gate at RF; more than 2 kohm
* would cost the diode loop (Mb's gm, Cfol, Rx) its phase margin with a pad on the pin
xrx iref mirror vss rppd w=0.5u l=3.5u b=0
* Rf: rppd, 192 squares, 49 kohm; with Cf a 0.64 MHz low-pass, with the board's Cdc behind
* Riso it sets t_on
xrf mirror vb vss rppd w=0.5u l=96u b=0
* Cf: 4 x 1.26 pF MIM, 5 pF (29 um, under the generator's 30 um)
xcf_1 vb vss cap_cmim w=29u l=29u
xcf_2 vb vss cap_cmim w=29u l=29u
xcf_3 vb vss cap_cmim w=29u l=29u
xcf_4 vb vss cap_cmim w=29u l=29u
* xnvb: 0.5 um at L 0.5 um; vb to vss with EN low, long for low leakage into Rf when off
xnvb vb enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* Copy: Mn (lna_core) feeds the PMOS mirror straight, its drain on Mpd's diode (y): a cascode
* over Mn, gate at vcas, cannot saturate under that diode (its Vds is its Vgs less Mpd's Vsg);
* Mn keeps 0.2 V or more over its Vdsat there, and sits 0.15 to 0.17 V over M1's Vds at every
* corner, an offset that Mpc's ratio takes up
* Mpd: PMOS diode, 26 fingers of 5 um at L 1 um, Mn's 190 uA at 1.5 uA/um
xmpd y y vdd vdd sg13_lv_pmos w=130u l=1u ng=26
* Mpc: 15 of Mpd's 26 fingers, 124 uA into Mbb at tt (Mn's copy runs over M1's density at its
* higher Vds): M4 3.79 to 4.33 mA over the corners on the schematic; 14 here, the 15th is Mpcs
xmpc vbb y vdd vdd sg13_lv_pmos w=70u l=1u ng=14
* Mpcs: Mpc's 15th finger, into VBB through xpcs, on at high gain only: at low gain the tank
* carries only M2a's current, out sits 33 mV nearer vdd and M4, which follows its Vds, would draw
* 49 uA more; without this finger M4 runs 1/15 lower, and low gain draws less than high gain
xmpcs pcs y vdd vdd sg13_lv_pmos w=5u l=1u ng=1
* xpcs: 2 um switch, gate at VCASL's driver (0 V at high gain, vdd at low gain); 8 uA drops
* under 10 mV across it
xpcs vbb vl0 pcs vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Mpx: 2 fingers of 5 um at L 0.5 um, Ix = 26 uA into Rx (Mb's 5%, so its error moves M1 little);
* L 0.5 um, not Mpd's 1 um, for a quarter of the gate area: its induced gate noise reaches M1's
* source through Cfol
xmpx mirror y vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
* xppu: 1 um; mirror gate to vdd with EN low, the PMOS off
xppu y en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* VBB: Mpc's copy into Mbf over Mbb; the diode from Mbf's drain
* Mbf: replica of the follower M3, 3 of its 1 um fingers at its 42 uA/um, gate at vcas (vdd when
* on, as M3's through Ld): Mbb's drain (z) sits a Vgs of M3 under vdd, where M4's drain (sf) does
xmbf vbb vcas z vss sg13_lv_nmos w=3u l=0.13u ng=3
* Mbb: one 14 um finger of M4 at L 0.5 um, 9 uA/um (ratio 32: 4 mA), at M4's Vds
xmbb z vbb vss vss sg13_lv_nmos w=14u l=0.5u ng=1
* Cbb: 2 x 1 pF MIM; M4's gate at AC ground (1/gm of Mbb ~1 kohm: 80 MHz)
xcbb_1 vbb vss cap_cmim w=25.4u l=25.4u
xcbb_2 vbb vss cap_cmim w=25.4u l=25.4u
* xnbb: 1 um; VBB to vss with EN low
xnbb vbb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends lna_bias
