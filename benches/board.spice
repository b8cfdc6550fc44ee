* Thurn application circuit: what the board puts around the IP (a board change, not a chip change).
* Benches .include this beside spec_fixture.spice.

* Input match: a DC block Cdc, a shunt Csh to the board's ground, then the off-chip Lg
* (ind_board: Q 30) into the RFIN pad. Cdc is a large 0402 C0G part; its reactance at 5.9 GHz is
* under 3 ohm and is absorbed in Lg.
* Csh: 0.3 pF C0G (90 ohm at 5.9 GHz). With Lg it forms an L-section that lifts the input's real
* part, about 21 ohm at ss_cold with RFOUT into the mixer alone, towards 50 ohm: in the package
* the worst S11 of that case goes from -7.8 to -8.5 dB on both bounds, for 0.18 dB of NF at tt
* (0.25 pF: -7.8 dB on the upper bound, Rp at 6 um; 0.35 pF: 0.23 dB of NF).
* Lg: 3.45 nH, between the two bounds of the extraction: S11's minimum at 5.81 GHz at tt as the
* mean of the two bounds (at least 5.782), and low gain's worst S11 -8.51 dB at ff_cold on the
* lower bound (3.35 nH left low gain at -7.7 dB before Cvcash's 4 pF; at 3.5 nH the
* mean falls to 5.79 GHz); the sp deck on commit 7cc463b's extraction with Cvcash at 4 pF. The
* sizing script's choice for ideal wiring and no Csh is 3.28 nH (make sizing).
.subckt board_in src rfin lg=3.45n cdc=10p csh=0.3p
C1 src m {cdc}
C2 m 0 {csh}
X1 m rfin ind_board l={lg}
.ends board_in

* The reference current: 470 uA from the supply into IREF with a compliance limit. A real
* reference (a PMOS mirror fed from vdd) loses its current as the pin rises to within about
* 0.15 V of the supply; this model collapses it there, so a bias that lifts IREF too near vdd
* shows as lost bias, never as a pass.
.subckt iref_source vdd out iref=470u
B1 vdd out I = {iref} * 0.5 * (1 + tanh((v(vdd) - v(out) - 0.15) / 0.025))
.ends iref_source
