Thurn sp bench: S-parameters with 50 ohm ports, the mixer model in parallel at RFOUT
.include benches/spec_fixture.spice
.include benches/board.spice
.include cells/thurn_core.spice
.include cells/thurn.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* The board's reference: 470 uA, set by `at` for the rows at the ends of the IREF range
.param iref=470u
Xref vdd iref iref_source iref={iref}
* Port 1: 50 ohm source into the board's Cdc and Lg, then the RFIN pad.
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xbrd p1 rfin board_in
Xpad rfin 0 rf_pad
* The gain mode: lowgain at 0 V (high gain, the specification's mode) or at vdd, set by `at`
.param lowgain=0
Vlg lowgain 0 {lowgain*vdd}
Xdut rfin rfout en lowgain iref vdd 0 thurn
* Port 2: 50 ohm at RFOUT, beside the mixer's input.
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
Xmix rfout 0 mixer_in

* Sweep three times for rows s21, s11, k, b1, s21_mismatch, s11_centre and s21_centre: 16 points
* 5 MHz apart over the band with 5.9 GHz exactly; 4.5-7.5 GHz in 10 MHz steps for the frequencies
* of S11's minimum and S21's peak (where the slope of each crosses zero); 0.1-20 GHz at 100 points
* a decade.
.control
sp lin 16 5.85e9 5.925e9
let s21db = db(S_2_1)
let s11db = db(S_1_1)
meas sp s21_db find s21db at=5.9e9
meas sp s11_db max s11db from=5.85e9 to=5.925e9
sp lin 301 4.5e9 7.5e9
let s11_sweep = real(db(S_1_1))
let s21_sweep = real(db(S_2_1))
let fr = real(frequency)
let i = 1
let i11 = 0
let i21 = 0
while i < length(fr)
  if s11_sweep[i] < s11_sweep[i11]
    let i11 = i
  end
  if s21_sweep[i] > s21_sweep[i21]
    let i21 = i
  end
  let i = i + 1
end
if i11 = 0 or i11 = length(fr) - 1 or i21 = 0 or i21 = length(fr) - 1
  echo "error: S11's minimum or S21's peak lies at an end of 4.5-7.5 GHz"
  quit 1
end
let s11_min_ghz = fr[i11] / 1e9
let s21_peak_ghz = fr[i21] / 1e9
echo "s11_min_ghz = $&s11_min_ghz"
echo "s21_peak_ghz = $&s21_peak_ghz"
sp dec 100 0.1e9 20e9
let s11m = mag(S_1_1)
let s22m = mag(S_2_2)
let delta_mag = mag(S_1_1*S_2_2 - S_1_2*S_2_1)
let kf = (1 - s11m^2 - s22m^2 + delta_mag^2) / (2*mag(S_1_2*S_2_1))
let b1f = 1 + s11m^2 - s22m^2 - delta_mag^2
meas sp k_min min kf
meas sp b1_min min b1f
.endc
.end
