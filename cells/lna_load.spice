* lna_load: tank capacitor and damping resistor
.subckt lna_load out vdd vss
* Ct: MIM 5.0 um square, 39 fF, set on the whole extraction; with M2's drain, M3's gate and the
* wiring it tunes Ld (2.0 nH) to 5.9 GHz
XCt out vdd cap_cmim w=5.0u l=5.0u
* Rp: rppd 1 x 2.5 um, 0.71 kohm with its heads; beside Ld's 741 ohm (Q 10) a 364 ohm tank,
* S21 near 17 dB at tt and 13 dB or more at ss_hot
XRp out vdd vss rppd w=1u l=2.5u b=0
.ends lna_load
