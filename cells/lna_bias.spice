* lna_bias: bias of the Thurn LNA
.subckt lna_bias iref en enb vb vcas vbb vsl vdd vss

* EN inverter: enb for the pull-downs, the VCAS switch and the buffer's supply switch
* xinp: 1 um at L 0.13 um; static logic, gate loads only
xinp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* xinn: 0.5 um at L 0.13 um; static logic, gate loads only
xinn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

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

* Reference: IREF and Ix into Mb under Mbc; the iref pin is Mbc's drain and Mb's gate
* Mb: 4 of M1's 1 um fingers at 62.5 uA/um (ratio 96/4: 6 mA from 250 uA); 4, not 2, for
* half the threshold-mismatch variance; source at Ls's ground (vsl)
xmb x iref vsl vss sg13_lv_nmos w=4u l=0.13u ng=4
* Mbc: 6 of M2's fingers at 41.7 uA/um (ratio 144/6); Mb's Vds follows M1's
xmbc iref vcas x vss sg13_lv_nmos w=6u l=0.13u ng=6
* xnis: 2 um; sinks IREF to vss with EN low
xnis iref enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* VB: the pin lifted by Ix Rx, M1's DC source drop (6 mA in Ls's 3.9 ohm), then Rf-Cf;
* the lift, not a resistor in Mb's source, keeps the pin a Vgs below vdd
* Rx: rsil, 124 squares, 0.87 kohm; 27 mV at 31 uA (M1 at 6.0 mA at tt), its temperature
* coefficient near the spiral's aluminium
xrx iref m vss rsil w=0.5u l=62u b=0
* Rf: rppd, 192 squares, 49 kohm; with Cf a 0.64 MHz low-pass, with the board's Cdc behind
* Riso it sets t_on
xrf m vb vss rppd w=0.5u l=96u b=0
* Cf: 4 x 1.26 pF MIM, 5 pF (29 um, under the generator's 30 um)
xcf_1 vb vss cap_cmim w=29u l=29u
xcf_2 vb vss cap_cmim w=29u l=29u
xcf_3 vb vss cap_cmim w=29u l=29u
xcf_4 vb vss cap_cmim w=29u l=29u
* xnvb: 0.5 um at L 0.5 um; vb to vss with EN low, long for low leakage into Rf when off
xnvb vb enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* Copy: Mn (half of Mb) under Mnc feeds the PMOS mirror
* Mn: 2 of Mb's fingers at its gate, 125 uA
xmn y iref vsl vss sg13_lv_nmos w=2u l=0.13u ng=2
* Mnc: 3 of M2's fingers, as Mbc; Mn's Vds near Mb's
xmnc pg vcas y vss sg13_lv_nmos w=3u l=0.13u ng=3
* Mpd: PMOS diode, 16 fingers of 5 um at L 1 um; Vsg 0.50-0.60 V leaves Mnc its Vds at 1.08 V
xmpd pg pg vdd vdd sg13_lv_pmos w=80u l=1u ng=16
* Mpc: as Mpd, 125 uA into Mbb; Vds 0.49 V at ss_cold against a Vdsat of 0.16 V
xmpc vbb pg vdd vdd sg13_lv_pmos w=80u l=1u ng=16
* Mpx: 4 of Mpd's 16 fingers, Ix = 31 uA into Rx; its own error moves only the 27 mV lift
xmpx m pg vdd vdd sg13_lv_pmos w=20u l=1u ng=4
* xppu: 1 um; mirror gate to vdd with EN low, the PMOS off
xppu pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* VBB: Mpc's copy into Mbb
* Mbb: one 5 um finger of M4 at L 0.5 um, 25 uA/um (ratio 32: 4 mA)
xmbb vbb vbb vss vss sg13_lv_nmos w=5u l=0.5u ng=1
* Cbb: 2 x 1 pF MIM; M4's gate at AC ground (1/gm of Mbb ~1 kohm: 80 MHz)
xcbb_1 vbb vss cap_cmim w=25.4u l=25.4u
xcbb_2 vbb vss cap_cmim w=25.4u l=25.4u
* xnbb: 1 um; VBB to vss with EN low
xnbb vbb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends lna_bias
