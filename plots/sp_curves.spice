Thurn plot bench: S-parameter curves
* Writes sp.dat (frequency, S21 dB, S11 dB; 3-9 GHz) and stab.dat (frequency, K, B1; 0.1-20 GHz)
* in the run's folder; plots/collect.tcl copies them to build/plots/ under the corner's name.
.include benches/spec_fixture.spice
.include benches/board.spice
.include cells/thurn_core.spice
.include cells/thurn.spice

* Supplies and reference
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xref vdd iref iref_source
* Port 1, board and pad
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xbrd p1 rfin board_in
Xpad rfin 0 rf_pad
* The gain mode: lowgain at 0 V (high gain, the specification's mode) or at vdd, set by `at`
.param lowgain=0
Vlg lowgain 0 {lowgain*vdd}
Xdut rfin rfout en lowgain iref vdd 0 thurn
* Port 2 beside the mixer's input
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xmix rfout 0 mixer_in

.control
set wr_singlescale
set wr_vecnames
* S21 and S11, 10 MHz steps with 5.9 GHz on a point
sp lin 601 3e9 9e9
let s21_db = real(db(S_2_1))
let s11_db = real(db(S_1_1))
wrdata sp.dat s21_db s11_db
meas sp s21_5g9_db find s21_db at=5.9e9
* Rollett K and B1, 100 points a decade
sp dec 100 0.1e9 20e9
let s11m = mag(S_1_1)
let s22m = mag(S_2_2)
let delta_mag = mag(S_1_1*S_2_2 - S_1_2*S_2_1)
let k = real((1 - s11m^2 - s22m^2 + delta_mag^2) / (2*mag(S_1_2*S_2_1)))
let b1 = real(1 + s11m^2 - s22m^2 - delta_mag^2)
wrdata stab.dat k b1
meas sp k_min min k
meas sp b1_min min b1
.endc
.end
