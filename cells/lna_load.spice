* lna_load: tank capacitor and damping resistor
.subckt lna_load out vdd vss
* Ct: MIM 2.0 um square, the least the tank takes: with M2's drain (16 x 12 fingers), M3's gate
* and the wiring it tunes Ld (1.75 nH), S21's peak 5.93 GHz at tt as the mean of the extraction's
* two bounds
XCt out vdd cap_cmim w=2.0u l=2.0u
* Rp: rppd 1 x 5.0 um, about 1.36 kohm with its heads; beside Ld's 649 ohm (Q 10) a 439 ohm tank:
* the package on the upper bound holds S21 10.43 dB at ss_hot (4.0 um: 10.0 dB; 6.0 um takes the
* application's S11 to -7.8 dB on the upper bound), K 3.3 or more
XRp out vdd vss rppd w=1u l=5.0u b=0
.ends lna_load
