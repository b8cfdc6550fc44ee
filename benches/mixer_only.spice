Thurn into the mixer alone
.include benches/spec_fixture.spice
.include benches/board.spice
.include cells/thurn_core.spice
.include cells/thurn.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xref vdd iref iref_source
* Port 1: 50 ohm source into the board's Cdc and Lg, then the RFIN pad.
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xbrd p1 rfin board_in
Xpad rfin 0 rf_pad
* The gain mode: lowgain at 0 V (high gain, the specification's mode) or at vdd, set by `at`
.param lowgain=0
Vlg lowgain 0 {lowgain*vdd}
Xdut rfin rfout en lowgain iref vdd 0 thurn
* Port 2: RFOUT alone, no mixer beside it, so the S-parameters are the LNA's own two-port.
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* Take the mixer (mixer_in: 500 ohm beside 200 fF) as port 2's load reflection gl over the band
sp lin 16 5.85e9 5.925e9
let zmix = 500 / (1 + j(2*pi*real(frequency)*500*200e-15))
let gl = (zmix - 50) / (zmix + 50)
* Find the gain into the mixer: RFOUT's voltage over the source's available voltage (half its
* EMF), S21 (1 + gl) / (1 - S22 gl); the sp bench's S21 is the same figure with 50 ohm beside it
let av = S_2_1 * (1 + gl) / (1 - S_2_2*gl)
let avdb = db(av)
meas sp av_db find avdb at=5.9e9
* Read S22 in 50 ohm and the output impedance at 5.9 GHz, the input on 50 ohm
let s22db = db(S_2_2)
let zo = 50 * (1 + S_2_2) / (1 - S_2_2)
let zor = real(zo)
let zoi = imag(zo)
meas sp s22_db find s22db at=5.9e9
meas sp zout_re find zor at=5.9e9
meas sp zout_im find zoi at=5.9e9
* Find the worst input reflection over the band with the mixer alone as the load
let gin = S_1_1 + S_1_2*S_2_1*gl / (1 - S_2_2*gl)
let s11mix = db(gin)
meas sp s11_db max s11mix from=5.85e9 to=5.925e9
* Check the two-port's K and B1 from 0.1 to 20 GHz: above 1 and 0, stable into any passive load
sp dec 100 0.1e9 20e9
let s11m = mag(S_1_1)
let s22m = mag(S_2_2)
let delta = mag(S_1_1*S_2_2 - S_1_2*S_2_1)
let kf = (1 - s11m^2 - s22m^2 + delta^2) / (2*mag(S_1_2*S_2_1))
let b1f = 1 + s11m^2 - s22m^2 - delta^2
meas sp k_min min kf
meas sp b1_min min b1f
.endc
.end
