rnoise: thermal noise of one rppd resistor of Riso's size
* rppd is an r3_cmc model, whose noise is checked against 4kTR before an NF is trusted: the
* open-circuit .noise output at 1 MHz over 4 k T Re(Z) at the run's temperature; 1.0 is thermal.
* Resistor and AC drive: Riso's rppd, w 0.5 um, l 90 um, 46 kohm at tt (bulk to ground)
iin 0 n dc 0 ac 1
xr n 0 0 rppd w=0.5u l=90u
* Circuit temperature in kelvin, from a behavioural source
btk tk 0 v='temper+273.15'
rtk tk 0 1meg
.control
op
let tk = v(tk)
set tk = "$&tk"
ac lin 1 1k 1k
let rdc = real(v(n))
set rdc = "$&rdc"
ac lin 1 1meg 1meg
let zre = real(v(n))
set zre = "$&zre"
noise v(n) iin lin 1 1meg 1meg
* Noise spectrum, the current plot after .noise
let psd = mean(onoise_spectrum)^2
let ratio = psd / (4 * 1.380649e-23 * $tk * $zre)
echo "rppd_noise_ratio = $&ratio"
echo "rppd_ohm = $rdc"
.endc
.end
