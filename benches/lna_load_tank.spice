lna_load tank bench: capacitance and parallel resistance across out at 5.9 GHz
* Rows tank_c and tank_r, on lna_load alone. vdd and vss both AC grounds, as in the LNA, so the
* admittance at out is what the block adds to the tank.
* A 1 A AC current into out, Y = 1 / V(out):
*   c_ff  = Im(Y) / w: Ct with its wiring
*   r_ohm = 1 / Re(Y): Rp with its heads (and Ct's small loss)

Vdd vdd 0 {vdd}
Xdut out vdd 0 lna_load
Iin 0 out dc 0 ac 1

.control
ac lin 1 5.9e9 5.9e9
let y = 1 / (v(out) - v(vdd))
let c = imag(y) / (2 * pi * 5.9e9) * 1e15
let r = 1 / real(y)
echo "c_ff = $&c"
echo "r_ohm = $&r"
.endc
.end
