Thurn package noise bench: NF at 5.9 GHz with the package, referred to a 290 K source
* Rows pkg_nf, pkg_nf_typ. The circuit of benches/package.spice with noise.spice's noiseless
* 50 ohm source and load: nf_db = 10 log10(1 + inoise^2 / (4 k 290 K 50 ohm)).
.include benches/spec_fixture.spice
.include benches/board.spice
.include benches/package_model.spice
.include cells/thurn_core.spice
.include cells/thurn.spice

* lground and lg as benches/package.spice has them (its comment gives Lg's basis); change the three together
.param lground=0.2n lg=2.8n

Vdd board_vdd 0 {vdd}
Xpkg board_vdd board_rfin 0 vdd rfin vss package lground={lground}
Ven en vss {vdd}
Xref vdd iref iref_source
* Source: noiseless 50 ohm on the board's ground
Vin emf 0 dc 0 ac 1
Xrs emf p1 source_50
Xbrd p1 board_rfin board_in lg={lg}
Xpad rfin vss rf_pad
* The gain mode: lowgain at 0 V (high gain, the specification's mode) or at vdd, set by `at`
.param lowgain=0
Vlg lowgain 0 {lowgain*vdd}
Xdut rfin rfout en lowgain iref vdd vss thurn
* Load: noiseless 50 ohm beside the mixer, on the chip's ground
Xrl rfout vss load_50
Xmix rfout vss mixer_in

.control
noise v(rfout, vss) Vin lin 1 5.9e9 5.9e9 1
setplot noise1
let ni2 = inoise_spectrum^2
let fm1 = ni2 / (4*1.380649e-23*290*50)
let nf = 10*log10(1 + fm1)
echo "pkg_nf_db = $&nf"
.endc
.end
