lna_core gate bench: M1's series gate resistance and capacitance at 5.9 GHz
* Rows gate_rg and gate_cg, on lna_core alone, biased as in the LNA: vcas at vdd, src at ground,
* out from vdd through a choke, the gate servoed to 6 mA. out AC-grounded: the tank's few hundred
* ohms are a few ohms at n1 through the cascode, so Cgd sees the LNA's Miller gain.
* vb bootstrapped to rfin's AC voltage, so Riso carries no signal and Zin is the gate's alone.
* The mirror's Mb and Mn: gate on the servo's DC, drains on their own supply (outside Vsense).
* A 1 A AC current into rfin, Zin = V(rfin):
*   rg_ohm = Re(Zin): the kit's gate resistance and the NQS channel's part, at the pad
*   cg_ff  = -1 / (w Im(Zin)): the same branch's series capacitance

* Supply, choke and out's AC ground
Vdd vdd 0 {vdd}
Vsense vdd vdd_s 0
Lch vdd_s out 1u
Cac out 0 100p
Vmx mx 0 {vdd}
* High gain: VCASH at vdd, VCASL at 0 V (M2c off, its drain on vdd)
Xdut rfin 0 out vb vdd vdd 0 vgs mx mx vdd 0 lna_core

* Gate bias servo: vgs 0.4 to 1.2 V, up until M1 draws 6 mA; RC filter keeps the loop out of
* the AC analysis
Bservo vgs_s 0 V = 0.8 + 0.4 * tanh(2e4 * (6e-3 - i(Vsense)))
Rservo vgs_s vgs 1k
Cservo vgs 0 1
.nodeset v(vgs_s)=0.78 v(vgs)=0.78
* vb bootstrap: DC at the servo's voltage, AC at rfin's through a 1 ms high-pass
Efol hp_in 0 rfin 0 1
Chp hp_in hp 1u
Rhp hp 0 1k
Evb vb vgs hp 0 1

* AC drive
Iin 0 rfin dc 0 ac 1

.control
op
let id_ma = i(Vsense) * 1e3
let vg_v = v(vgs)
echo "id_m1_ma = $&id_ma"
echo "vg_v = $&vg_v"
ac lin 1 5.9e9 5.9e9
let zin = v(rfin)
let rg = real(zin)
let cg = -1 / (2 * pi * 5.9e9 * imag(zin)) * 1e15
echo "rg_ohm = $&rg"
echo "cg_ff = $&cg"
.endc
.end
