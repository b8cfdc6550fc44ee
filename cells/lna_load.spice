* lna_load: tank capacitor and damping resistor
.subckt lna_load out vdd vss
* Ct: tuning MIM, 4.2 um square (27 fF), set on the extraction: with M2's drain, M3's gate and
* the wiring it tunes Ld (2.0 nH with its feed, at the top level) to 5.9 GHz
XCt out vdd cap_cmim w=4.2u l=4.2u
* Rp: rppd 1 x 2.5 um, ~0.72 kohm with its heads: beside Ld's loss (741 ohm at Q 10) a tank of
* ~364 ohm, which holds S21 near 17 dB at tt and 13 dB or more at ss_hot
XRp out vdd vss rppd w=1u l=2.5u b=0
.ends lna_load
