thurn_core tank bench: the core's admittance at out at 5.9 GHz, biased
* Row tank_f0, on the drawn core alone. The core biased from the board's reference, EN high,
* its input on the board's match from 50 ohm, Ls and its feed at src, the 50 ohm port and the
* mixer at RFOUT. A 1 mH feed in place of Ld carries the DC; a 1 A AC current into out, Y = 1 / V(out):
*   c_ff   = Im(Y) / w: M2's drain, Ct, M3's gate and the wiring between them
*   r_ohm  = 1 / Re(Y): Rp, M2's output, Ct's loss, the follower's input
*   f0_ghz = 1 / (2 pi sqrt(Ld C)) with Ld of 1.75 nH and its 60 pH feed
.include benches/spec_fixture.spice
.include benches/board.spice
.include cells/thurn_core.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xref vdd iref iref_source
Xrs emf p1 source_50
Vin emf 0 dc 0
Xbrd p1 rfin board_in
Xpad rfin 0 rf_pad
* The gain mode: lowgain at 0 V (high gain, the specification's mode) or at vdd, set by `at`
.param lowgain=0
Vlg lowgain 0 {lowgain*vdd}
Xdut rfin src out rfout iref en lowgain vdd 0 thurn_core
XLs src lsg ind_chip l=1.06n
Rgs lsg 0 0.06
Lfeed vdd out 1m
Iin 0 out dc 0 ac 1
Xrl rfout 0 load_50
Xmix rfout 0 mixer_in

.control
ac lin 1 5.9e9 5.9e9
let y = 1 / v(out)
let c = imag(y) / (2 * pi * 5.9e9) * 1e15
let r = 1 / real(y)
let f0 = 1 / (2 * pi * sqrt(1.81e-9 * c * 1e-15)) / 1e9
echo "c_ff = $&c"
echo "r_ohm = $&r"
echo "f0_ghz = $&f0"
.endc
.end
