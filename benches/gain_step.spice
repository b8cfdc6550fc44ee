Thurn gain-step bench: S21 and supply power in both modes, side by side
* Two copies of the LNA in the sp fixture, each on its own supply: copy h at high gain (lowgain at
* 0 V), copy l at low gain (lowgain at vdd). Each is driven from 1 V behind 50 ohm through the
* board and the pad, into 50 ohm beside the mixer; S21 is twice RFOUT's voltage over the EMF.
*   s21_hi_db, s21_lo_db = each copy's S21 at 5.9 GHz
*   step_db  = s21_hi_db - s21_lo_db, the gain step
*   p_hi_mw, p_lo_mw = each copy's supply power, its reference included
*   dp_mw    = p_lo_mw - p_hi_mw, at most 0 where low gain draws no more than high gain
.include benches/spec_fixture.spice
.include benches/board.spice
.include cells/thurn_core.spice
.include cells/thurn.spice

Vdh vdh 0 {vdd}
Vdl vdl 0 {vdd}
Venh enh 0 {vdd}
Venl enl 0 {vdd}
Vlgh lgh 0 0
Vlgl lgl 0 {vdd}
* Copy h
Xrh vdh irefh iref_source
Vsh eh 0 dc 0 ac 1
Xsh eh ph source_50
Xbh ph rfinh board_in
Xph rfinh 0 rf_pad
Xh rfinh rfouth enh lgh irefh vdh 0 thurn
Xlh rfouth 0 load_50
Xmh rfouth 0 mixer_in
* Copy l
Xrl vdl irefl iref_source
Vsl el 0 dc 0 ac 1
Xsl el pl source_50
Xbl pl rfinl board_in
Xpl rfinl 0 rf_pad
Xl rfinl rfoutl enl lgl irefl vdl 0 thurn
Xll rfoutl 0 load_50
Xml rfoutl 0 mixer_in

.control
op
let ph = -i(vdh) * v(vdh) * 1000
let pl = -i(vdl) * v(vdl) * 1000
let dp = pl - ph
echo "p_hi_mw = $&ph"
echo "p_lo_mw = $&pl"
echo "dp_mw = $&dp"
ac lin 1 5.9e9 5.9e9
let gh = db(2 * v(rfouth))
let gl = db(2 * v(rfoutl))
let st = gh - gl
echo "s21_hi_db = $&gh"
echo "s21_lo_db = $&gl"
echo "step_db = $&st"
.endc
.end
