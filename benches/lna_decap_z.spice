lna_decap impedance bench: the decoupling's capacitance and its impedance at 5.9 GHz
* Rows decap_c and decap_z, on lna_decap alone. A 1 A AC current into vdd, vss at ground,
* Y = 1 / V(vdd):
*   c_pf = Im(Y) / w at 10 MHz: every MIM with its wiring (Crf and Cdamp through Rdamp)
*   z_rf_ohm = |1 / Y| at 5.9 GHz: the RF return that the tank and the follower see
*   r_damp_ohm = Re(1 / Y) at 2.4 GHz: the loss that damps the package loop's resonance

* The supply through a 1 H choke: the block at its working voltage, open at AC
Vdd bias 0 {vdd}
Lchoke bias vdd 1
Xdut vdd 0 lna_decap
Iin 0 vdd dc 0 ac 1

.control
ac lin 1 10e6 10e6
let y = 1 / v(vdd)
let c = imag(y) / (2 * pi * 10e6) * 1e12
echo "c_pf = $&c"
ac lin 1 5.9e9 5.9e9
let z = mag(v(vdd))
echo "z_rf_ohm = $&z"
ac lin 1 2.4e9 2.4e9
let r = real(v(vdd))
echo "r_damp_ohm = $&r"
.endc
.end
