* lna_core: input device M1 and cascode M2
.subckt lna_core rfin src out vb vcas vcash vcasl mirror x y vdd vss
* M1: 16 x 6 fingers of 1 um at L 0.13 um, 6 mA at Vod 0.31 V (the sizing script's choice);
* 16 rfmode=1 instances put the kit's 40 ohm RGO at 2.5 ohm in the gate
XM1_01 n1 rfin src vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
XM1_02 n1 rfin src vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
XM1_03 n1 rfin src vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
XM1_04 n1 rfin src vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
XM1_05 n1 rfin src vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
XM1_06 n1 rfin src vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
XM1_07 n1 rfin src vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
XM1_08 n1 rfin src vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
XM1_09 n1 rfin src vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
XM1_10 n1 rfin src vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
XM1_11 n1 rfin src vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
XM1_12 n1 rfin src vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
XM1_13 n1 rfin src vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
XM1_14 n1 rfin src vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
XM1_15 n1 rfin src vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
XM1_16 n1 rfin src vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
* M2: 16 x 12 fingers at 31 uA/um in either mode, sparse for a low Vgs2: M1's Vds - Vdsat 46 mV
* at ss_hot and 41 mV at ss_cold (1.08 V, Ls at 2 ohm DC) against 9 and 10 mV at 9 fingers.
* The gain step splits it into three groups on n1, in M2's cell and its half (6 fingers), so the
* same width conducts in either mode and M1's current, its Vds and the match stay:
* M2a: 3.5 instances (three cells and a half cell), gate at VCAS, drain on the tank in both modes:
* at low gain 3.5 of the 16 instances' current reaches the tank, a step of 20 log(16/3.5) =
* 13.2 dB (the sizing script's choice, make sizing: the least step 1 dB inside the window's 12 dB
* floor). Not 3 (14.5 dB): at low gain M2a's channel noise reaches the tank through M2c's share of
* n1, and 3.5 takes low gain's NF in the package at ss_hot from 15.3 to 13.9 dB (16.3 to 14.9 dB
* on the upper bound; the package_noise deck on commit 9a0fcdd's extraction with the cells changed)
XM2a_1 out vcas n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2a_2 out vcas n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2a_3 out vcas n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2a_4 out vcas n1 vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
* M2b: the other 12.5 (twelve cells and a half cell), gate at VCASH (vdd at high gain, 0 V at low
* gain), drain on the tank
XM2b_01 out vcash n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2b_02 out vcash n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2b_03 out vcash n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2b_04 out vcash n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2b_05 out vcash n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2b_06 out vcash n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2b_07 out vcash n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2b_08 out vcash n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2b_09 out vcash n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2b_10 out vcash n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2b_11 out vcash n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2b_12 out vcash n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2b_13 out vcash n1 vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
* M2c: as many as M2b, gate at VCASL (0 V at high gain, vdd at low gain), drain on vdd through
* Rdc2: at low gain it takes M2b's share of the signal current past the tank; 7 cells drawn left of
* the row (drains on vdc), 5 and the half cell right of it (on vdcr)
XM2c_01 vdc vcasl n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2c_02 vdc vcasl n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2c_03 vdc vcasl n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2c_04 vdc vcasl n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2c_05 vdc vcasl n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2c_06 vdc vcasl n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2c_07 vdc vcasl n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2c_08 vdcr vcasl n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2c_09 vdcr vcasl n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2c_10 vdcr vcasl n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2c_11 vdcr vcasl n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2c_12 vdcr vcasl n1 vss sg13_lv_nmos w=12u l=0.13u ng=12 rfmode=1
XM2c_13 vdcr vcasl n1 vss sg13_lv_nmos w=6u l=0.13u ng=6 rfmode=1
* The bias mirror's input devices beside M1's centre, M1's own cell: their sources on M1's source
* (src), so that M1's gate-source voltage is theirs whatever Ls's DC resistance
* Mb: 8 of M1's 1 um fingers at 62.5 uA/um (ratio 96/8: 6 mA from 500 uA); 8, not 4, for a
* threshold spread of 3.9 mV, M1's current within 8% at 3 sigma
XMb x mirror src vss sg13_lv_nmos w=8u l=0.13u ng=8 rfmode=1
* Mn: 3 fingers at Mb's density, 188 uA into the PMOS mirror (3, not 2: the kit adds dlq below 3)
XMn y mirror src vss sg13_lv_nmos w=3u l=0.13u ng=3 rfmode=1
* Dummies: the cells' end fingers, gates on the mirror's, drain on source (Mb's cell S S x .. x S S,
* Mn's S S y S y y): each device finger sees a finger on both sides
XMd src mirror src vss sg13_lv_nmos w=3u l=0.13u ng=3 rfmode=1
XMdy y mirror y vss sg13_lv_nmos w=1u l=0.13u ng=1 rfmode=1
* Cfol: 1 pF MIM from the mirror's gate to src: the gate follows src at 5.9 GHz, so Mb's and
* Mn's gm load no RF onto src
XCfol mirror src cap_cmim w=25.4u l=25.4u
* Riso: rppd, 180 squares, 46 kohm at tt; 40 kohm or more keeps its noise under 0.015 of F
XRiso vb rfin vss rppd w=0.5u l=90u b=0
* Cvcas: 1 pF MIM (25.4 um, under the generator's 30 um) at M2a's gate: its 3.5 instances' gates
* against 1 pF hold about the ratio of M2b's 12.5 against Cvcash's 4 pF (a second pF: 0.01 dB of
* S21)
XCvcas vcas vss cap_cmim w=25.4u l=25.4u
* Cvcash: 4 x 1 pF MIM at M2b's gates, with lna_bias's 10 kohm a 4 MHz low-pass; M2b carries
* 12.5/16 of the signal at high gain, and its gate swing, its gates' capacitance against this one,
* drives the tank's swing back into n1: with M2b at 13 instances, at 1 pF the upper bound's S21 in
* the package read 9.21 dB at ss_hot, at 2, 3 and 4 pF 9.79, 10.03 and 10.17 dB (Ld 1.65 nH; the
* package deck on commit 7cc463b's extraction with the capacitance added beside it). Cvcasl: 1 pF
* MIM at M2c's gates. Both sit here beside M2, not at the bias, since 75 um of line to lna_bias
* resonates with 1 pF near 16 GHz
XCvcash_1 vcash vss cap_cmim w=25.4u l=25.4u
XCvcash_2 vcash vss cap_cmim w=25.4u l=25.4u
XCvcash_3 vcash vss cap_cmim w=25.4u l=25.4u
XCvcash_4 vcash vss cap_cmim w=25.4u l=25.4u
XCvcasl vcasl vss cap_cmim w=25.4u l=25.4u
* Rdc2, Cdc2: M2c's drains from vdd through rsil, 8 ohm in all (1.2 squares of 5 um), with 5 pF
* of MIM in all to vss, M2c's own decoupling: the local return of the signal current that M2c takes
* at low gain; its 4.9 mA drops 40 mV there, as M2's current drops across Ld at high gain, so M2c's
* Vds at low gain is M2b's at high gain and n1 stays where it is.
* Drawn as one copy a side of the M2 row: rsil scaled to the side's M2c cells as first drawn (7
* and 6 cells: 14.8 and 17.4 ohm; the right side now holds 5.5, its drop about 8% under the
* left's), and a side's MIMs, its scaled first one (0.54 and 0.46 pF) over its cells and two of
* 1 pF under them. 5 pF, not 1: at low gain in the package, M2c's signal current that
* Cdc2 does not return flows into vdd, whose 1 nH and decoupling carry it to the tank, against
* M2a's; with 1 pF low gain's S21 in the package read 4.0 dB under the fixture's at ss_hot and its
* NF 15.3 dB; with 5 pF (and M2a at 3.5) 12.8 dB (13.9 dB on the upper bound). A larger Rdc2 did
* as much but cost high gain's S21 in the package 0.2 to 0.3 dB on the upper bound (package decks
* on commit 9a0fcdd's extraction with the lines changed)
XRdc2_l vdd vdc vss rsil w=2.7u l=5.7u b=0
XCdc2_l1 vdc vss cap_cmim w=18.64u l=18.64u
XCdc2_l2 vdc vss cap_cmim w=25.4u l=25.4u
XCdc2_l3 vdc vss cap_cmim w=25.4u l=25.4u
XRdc2_r vdd vdcr vss rsil w=2.3u l=5.7u b=0
XCdc2_r1 vdcr vss cap_cmim w=17.26u l=17.26u
XCdc2_r2 vdcr vss cap_cmim w=25.4u l=25.4u
XCdc2_r3 vdcr vss cap_cmim w=25.4u l=25.4u
.ends lna_core
