* Thurn application circuit: what the board puts around the IP (a board change, not a chip change).
* Benches .include this beside spec_fixture.spice.

* Input match: a DC block Cdc then the off-chip Lg (ind_board: Q 30) into the RFIN pad.
* Cdc is a large 0402 C0G part; its reactance at 5.9 GHz is under 3 ohm and is absorbed in Lg.
* Lg: 3.1 nH, centred between the two bounds of the extraction (make centring: S11's minimum at
* 6.37 and 5.46 GHz at tt on the lower and upper bound); the sizing script's choice for ideal
* wiring is 3.28 nH (make sizing).
.subckt board_in src rfin lg=3.1n cdc=10p
C1 src m {cdc}
X1 m rfin ind_board l={lg}
.ends board_in

* The reference current: 470 uA from the supply into IREF with a compliance limit. A real
* reference (a PMOS mirror fed from vdd) loses its current as the pin rises to within about
* 0.15 V of the supply; this model collapses it there, so a bias that lifts IREF too near vdd
* shows as lost bias, never as a pass.
.subckt iref_source vdd out iref=470u
B1 vdd out I = {iref} * 0.5 * (1 + tanh((v(vdd) - v(out) - 0.15) / 0.025))
.ends iref_source
