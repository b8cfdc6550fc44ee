Thurn package bench: S-parameters with the package between the board and the chip
* Rows pkg_k, pkg_b1, pkg_s11, pkg_s21. The application case: the IP drives an on-chip mixer, so
* port 2 and mixer_in sit on the chip's ground (vss), port 1 and the supply on the board's (0);
* vdd through 1 nH, the chip's ground through lground to the board, RFIN through a 0.5 nH bond
* wire that the board's Lg absorbs. Two sweeps: 16 points over the band as sp.spice, and
* 0.1-20 GHz at 100 points a decade.
.include benches/spec_fixture.spice
.include benches/board.spice
.include benches/package_model.spice
.include cells/thurn_core.spice
.include cells/thurn.spice

* lground: the shared ground inductance (rows set it with at); lg: the board's Lg in this package,
* 2.8 nH for the bond wire and the ground's share of the input loop (a board change): of 2.7 to
* 2.85 nH on both bounds of the extraction, the one that holds S11 in both gain modes, with RFOUT
* into the mixer alone at ss_cold (-8.75 dB, upper bound) and low gain's at ff_cold (-8.89 dB,
* lower bound; -7.90 dB at 2.7 nH), and the upper bound's S21 at ss_hot (10.31 dB) together
* (the package deck on commit 7cc463b's extraction with Cvcash at 4 pF); package_noise.spice and
* package_ground.spice carry the same two values; z2: port 2's impedance, 50 ohm beside the
* mixer, or 1 Mohm for RFOUT into the mixer alone (rows app_s11 and upper_app_s11)
.param lground=0.2n lg=2.8n z2=50

Vdd board_vdd 0 {vdd}
Xpkg board_vdd board_rfin 0 vdd rfin vss package lground={lground}
* EN and the reference: on-chip logic and a PMOS mirror on the chip's own supply and ground
Ven en vss {vdd}
Xref vdd iref iref_source
* Port 1: 50 ohm source on the board's ground into the board's Cdc and Lg, then the package
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xbrd p1 board_rfin board_in lg={lg}
Xpad rfin vss rf_pad
* The gain mode: lowgain at 0 V (high gain, the specification's mode) or at vdd, set by `at`
.param lowgain=0
Vlg lowgain 0 {lowgain*vdd}
Xdut rfin rfout en lowgain iref vdd vss thurn
* Port 2: 50 ohm at RFOUT beside the mixer, both on the chip's ground
V2 rfout vss dc 0 ac 0 portnum 2 z0 {z2}
Xmix rfout vss mixer_in

.control
sp lin 16 5.85e9 5.925e9
let s21db = db(S_2_1)
let s11db = db(S_1_1)
meas sp pkg_s21_db find s21db at=5.9e9
meas sp pkg_s11_db max s11db from=5.85e9 to=5.925e9
sp dec 100 0.1e9 20e9
let s11m = mag(S_1_1)
let s22m = mag(S_2_2)
let delta = mag(S_1_1*S_2_2 - S_1_2*S_2_1)
let kf = (1 - s11m^2 - s22m^2 + delta^2) / (2*mag(S_1_2*S_2_1))
let b1f = 1 + s11m^2 - s22m^2 - delta^2
meas sp pkg_k_min min kf
meas sp pkg_b1_min min b1f
.endc
.end
