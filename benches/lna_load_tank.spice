Thurn lna_load tank bench: the capacitance and parallel resistance across out at 5.9 GHz
* Rows lna_load:tank_c and lna_load:tank_r, on lna_load alone. vdd from {vdd} and vss at ground
* are both AC grounds, as in the LNA (Ld and the supply decoupling hold vdd there), so the
* admittance at out is what the block adds to the tank: Ct, Rp and the wiring of both.
* A 1 A AC current into out: Y = 1 / V(out).
*   c_ff  = Im(Y) / w: Ct with its wiring;
*   r_ohm = 1 / Re(Y): Rp with its heads (and Ct's small loss).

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
