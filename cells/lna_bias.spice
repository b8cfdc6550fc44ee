* lna_bias: the bias of the Thurn LNA (IHP SG13G2, sg13_lv MOS, 1.08-1.32 V, -40..125 C).
*
* IREF (125 uA from the board's reference) sets M1's current through Mb, 2 fingers of M1's finger
* geometry (1 um x 0.13 um; M1 has 96): ratio 48, 6 mA. The Ls spiral's series loss (about
* 3.7 ohm at 27 C in the fixture, aluminium's tc) drops ~20 mV at M1's source, which Mb does
* not see, and takes a few percent off M1's current (the power bench prints it per corner).
* Mb sits under a replica cascode Mbc of M2's finger geometry whose gate is the same VCAS as M2's,
* and the iref pin is Mbc's drain and Mb's gate (a low-voltage cascode diode): Mb and M1 see
* about the same Vds, VCAS - Vgs at M2's current density, at every supply, so the mirror holds
* (design review R7), and the pin sits at Vgs(Mb) (0.66-0.80 V), not at Vgs1 + Vgs2.
* VCAS is the supply itself, switched by EN and filtered by Rc-Cc. M2's Vgs with body effect is
* ~0.79 V at ss_cold (41.7 uA/um, L 0.13 um), so a VCAS below the supply would leave M1 less
* than the ~0.28 V it has there; VCAS = vdd also needs no current source (no PMOS headroom,
* no start-up loop) in the VCAS path.
* VBB: an NMOS copy of Mb (Mn under Mnc) feeds the PMOS mirror Mpd-Mpc, which feeds Mbb, one
* finger of M4's geometry (ratio 32: 4 mA).
* EN (static 1.2 V logic, high = on): low pulls vb, vcas and vbb to vss, sinks IREF to vss at the
* pin, and lifts the PMOS mirror's gate to vdd.
* Power at tt, 1.2 V: IREF + the copy branch + Mbb's branch = 3 x 125 uA, 0.45 mW.
.subckt lna_bias iref en enb vb vcas vbb vdd vss

* --- EN inverter: makes enb for the NMOS pull-downs and the VCAS switch; drives gates only
* small: static logic, gate loads only
xinp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* small: static logic, gate loads only
xinn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- VCAS: the supply through a switch and an RC low-pass; no DC current (gates only)
* switch on with EN: carries only gate leakage
xpsw vc0 enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 40 squares, 10 kohm: with Cc, an 8 MHz low-pass (6.4-9.9 MHz) for supply noise
xrc vc0 vcas vss rppd w=0.5u l=20u b=0
* 2 pF MIM: AC ground of M2's gate at the bias (the core has its own)
xcc vcas vss cap_cmim w=36u l=36u
* EN low: VCAS to vss; discharges Cc in under 1 us
xncs vcas enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* --- the reference: Mb under Mbc; the iref pin is Mbc's drain and Mb's gate
* Mb: 2 fingers of M1's 1 um x 0.13 um at M1's 62.5 uA/um (ratio 96/2)
xmb x iref xs vss sg13_lv_nmos w=2u l=0.13u ng=2
* Rmb: 48 x Ls's series loss (3.7 ohm at 27 C) in Mb's source, so Mb sees M1's DC degeneration;
* rsil (7 ohm/sq, 25 squares, 178 ohm) for a temperature coefficient near the spiral's aluminium.
* Without it M1 ran 13% low (gm x 20 mV; doc/failures.md).
xrmb xs vss vss rsil w=1u l=24u b=0
* Mbc: 3 fingers of M2's geometry at M2's 41.7 uA/um (ratio 144/3): Mb's Vds ~ M1's
xmbc iref vcas x vss sg13_lv_nmos w=3u l=0.13u ng=3
* EN low: sinks IREF to vss (the pin at 40-70 mV with 125 uA)
xnis iref enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* --- VB: low-pass to the vb port (the core's Riso draws only leakage)
* 192 squares, 49 kohm (44-55 kohm over corners); with the board's Cdc behind Riso it sets t_on
xrf iref vb vss rppd w=0.5u l=96u b=0
* 5 pF MIM: with Rf, corner 0.64 MHz typical, 0.80 MHz at res and cap bcs (limit 1 MHz)
xcf vb vss cap_cmim w=58u l=58u
* EN low: vb to vss; L 0.5 um for low leakage into Rf when off
xnvb vb enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* --- VBB: copy of IREF through a PMOS mirror into Mbb
* Mn: a copy of Mb (same geometry, same gate, same source resistor), 125 uA
xmn y iref ys vss sg13_lv_nmos w=2u l=0.13u ng=2
* Rmn: as Rmb
xrmn ys vss vss rsil w=1u l=24u b=0
* Mnc: as Mbc, holds Mn's Vds near Mb's
xmnc pg vcas y vss sg13_lv_nmos w=3u l=0.13u ng=3
* PMOS diode: wide (Vsg 0.50-0.60 V) to leave Mnc its Vds at 1.08 V; L 1 um for output resistance
xmpd pg pg vdd vdd sg13_lv_pmos w=80u l=1u ng=16
* PMOS copy 1:1 into Mbb: Vds 0.49 V at ss_cold against a Vdsat of 0.16 V
xmpc vbb pg vdd vdd sg13_lv_pmos w=80u l=1u ng=16
* EN low: mirror gate to vdd, both PMOS off
xppu pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* Mbb: one 5 um x 0.5 um finger of M4 at 25 uA/um as M4 (ratio 32)
xmbb vbb vbb vss vss sg13_lv_nmos w=5u l=0.5u ng=1
* 2 pF MIM: AC ground of M4's gate (1/gm of Mbb about 1 kohm: 80 MHz)
xcbb vbb vss cap_cmim w=36u l=36u
* EN low: VBB to vss
xnbb vbb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends lna_bias
