* lna_load: tank capacitor and damping resistor
.subckt lna_load out vdd vss
* Ct: MIM 2.0 um square, the least the tank takes: with M2's drains (M2a and M2b, 16 x 12
* fingers), M3's gate and the wiring it tunes Ld (1.70 nH), S21's peak 5.88 GHz at tt as the mean
* of the extraction's two bounds (row s21_centre, the sign-off run of commit 402d475)
XCt out vdd cap_cmim w=2.0u l=2.0u
* Rp: rppd 1 x 6.0 um, about 1.6 kohm with its heads; beside Ld's 630 ohm (Q 10 at 1.70 nH) a
* 450 ohm tank: with Cvcash at 4 pF the package on the upper bound holds S21 10.31 dB at ss_hot
* (5.0 um: 10.10 dB; 7.0 um takes the application's S11 to -8.42 dB on the upper bound at ss_cold,
* the board's Lg 2.8 nH in the package), K 2.5 or more; figures from the package deck on commit
* 7cc463b's extraction with Cvcash's added capacitance beside it
XRp out vdd vss rppd w=1u l=6.0u b=0
.ends lna_load
