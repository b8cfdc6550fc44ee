Thurn noise bench: NF at 5.9 GHz referred to a 290 K source
* Row nf_typ, nf, nf_stretch. The 50 ohm source and load are the fixture's noiseless ones, so all
* the noise is the circuit's at the corner's temperature and the board's Lg loss;
* nf_db = 10 log10(1 + inoise^2 / (4 k 290 K 50 ohm)), inoise referred to the source's EMF.
* It also prints the contributions as shares of F - 1 (benches/noise_shares.tcl).
.include benches/spec_fixture.spice
.include benches/board.spice
.include cells/thurn_core.spice
.include cells/thurn.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* The board's reference: 470 uA, set by `at` for the rows at the ends of the IREF range
.param iref=470u
Xref vdd iref iref_source iref={iref}
Vin emf 0 dc 0 ac 1
Xrs emf p1 source_50
Xbrd p1 rfin board_in
Xpad rfin 0 rf_pad
* The gain mode: lowgain at 0 V (high gain, the specification's mode) or at vdd, set by `at`
.param lowgain=0
Vlg lowgain 0 {lowgain*vdd}
Xdut rfin rfout en lowgain iref vdd 0 thurn
Xrl rfout 0 load_50
Xmix rfout 0 mixer_in

.control
noise v(rfout) Vin lin 1 5.9e9 5.9e9 1
setplot noise1
let ni2 = inoise_spectrum^2
let fm1 = ni2 / (4*1.380649e-23*290*50)
let nf = 10*log10(1 + fm1)
echo "nf_db = $&nf"
echo "f_minus_1 = $&fm1"
print all > noise_contrib.txt
.endc
.end
