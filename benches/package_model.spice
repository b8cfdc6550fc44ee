* Thurn package: the bond wires and leads between the board and the chip.
* The package benches .include this beside board.spice. Inductances are lossless but the RF
* input's: a lossless supply and ground loop is the least damped, so the worst case for K.
.subckt package board_vdd board_rfin board_vss vdd rfin vss lground=0.2n
* Lsupply: the vdd pins' bond wires, lead and the board's via, 1 nH (the package's supply pin)
Lsupply board_vdd vdd 1n
* Lbond: the RFIN bond wire, 0.5 mm of 25 um gold, 0.5 nH; Lg on the board absorbs it
Lbond board_rfin bond 0.5n
* Rbond: the wire's skin-effect loss at 5.9 GHz (1.0 um skin depth in gold), 0.15 ohm
Rbond bond rfin 0.15
* Lground: the chip's one ground through its pins, bond wires and exposed pad to the board,
* shared by every ground of the IP (the core's vss, Ls's return, the pad's ESD return, the
* reference's return and the mixer's ground)
Lground vss board_vss {lground}
.ends package
