Thurn plot bench: noise figure curve
* Writes nf.dat (frequency, NF dB; 3-9 GHz) in the run's folder; plots/collect.tcl copies it to
* build/plots/ under the corner's name. NF = 10 log10(1 + inoise^2 / (4 k 290 K 50 ohm)), inoise
* referred to the source's EMF; the fixture's 50 ohm source and load are noiseless.
.include benches/spec_fixture.spice
.include benches/board.spice
.include cells/thurn_core.spice
.include cells/thurn.spice

* Supplies and reference
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xref vdd iref iref_source
* Source, board and pad
Vin emf 0 dc 0 ac 1
Xrs emf p1 source_50
Xbrd p1 rfin board_in
Xpad rfin 0 rf_pad
* The gain mode: lowgain at 0 V (high gain, the specification's mode) or at vdd, set by `at`
.param lowgain=0
Vlg lowgain 0 {lowgain*vdd}
Xdut rfin rfout en lowgain iref vdd 0 thurn
* Load beside the mixer's input
Xrl rfout 0 load_50
Xmix rfout 0 mixer_in

.control
set wr_singlescale
set wr_vecnames
* NF, 50 MHz steps with 5.9 GHz on a point
noise v(rfout) Vin lin 121 3e9 9e9
setplot noise1
let nf_db = real(10*log10(1 + inoise_spectrum^2 / (4*1.380649e-23*290*50)))
wrdata nf.dat nf_db
* NF at 5.9 GHz, point 58 (meas does not read noise plots)
let nf_5g9_db = nf_db[58]
let f_5g9_ghz = frequency[58] / 1e9
echo "nf_5g9_db = $&nf_5g9_db"
echo "f_5g9_ghz = $&f_5g9_ghz"
.endc
.end
