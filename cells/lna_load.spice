* lna_load: tank capacitor and damping resistor
.subckt lna_load out vdd vss
* Ct: MIM 2.0 um square, centred between the two bounds of the extraction (make centring: S21's
* peak at 6.22 and 5.61 GHz at tt); with M2's drain, M3's gate and the wiring it tunes Ld (2.0 nH)
XCt out vdd cap_cmim w=2.0u l=2.0u
* Rp: rppd 1 x 3.0 um, 0.84 kohm with its heads; beside Ld's 741 ohm (Q 10) a 394 ohm tank: the
* package on the upper bound holds S21 10.2 dB at ss_hot (2.5 um, 0.71 kohm: 9.8 dB), K 2.9 or more
XRp out vdd vss rppd w=1u l=3.0u b=0
.ends lna_load
