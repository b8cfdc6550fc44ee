Thurn: EN off-state supply current and turn-on time
* EN low from 0 to 5 us (the operating point and the off state), then EN rises in 200 ns and
* stays high to 30 us. EN's rise is taken at half the supply.
* EN's edge 200 ns: the follower M3 (rfmode=1) carries only leakage while EN is low, and its NQS
* states diverged on faster edges ('timestep too small'; failure 26).
* The steps: at most 0.25 ns, backward Euler (option xmu=0), in this deck alone (the sign-off's
* reltol 1e-4 and trtol 100 stay). Coarser decks each stopped on 'timestep too small' at EN's
* edge (near 5.12 us, EN about 0.77 V) at one point of some run: undamped trap at 1 ns steps at
* ff_cold (failure 58); trap damped by xmu 0.3, and backward Euler, at 0.5 ns steps at -40 C
* (failure 59), each on another ordering of the extraction's capacitors, which Magic writes
* afresh each run. At 0.25 ns backward Euler ran both points that had stopped and all 16 on two
* orderings; Gear and itl4 100 did not serve (failure 59). Backward Euler damps the board's and
* the tank's GHz ringing, which this deck does not read. No damping where the sign-off reads RF
* (the two-tone IIP3 moved 0.7 dB under it, failure 54).
* The supply current is vdd's, the board's reference source included (it is fed from vdd); IREF
* is measured at the pin. Currents come from the transient only.
* i_off_ua: supply current less IREF, averaged over 3-5 us (EN low), in uA.
* t_on_us: from EN rising until the supply current stays within 1% of its settled value (its
* average over 25-30 us), in us.
* settled_pp_pct: the supply current's peak to peak over 25-30 us, in % of its average: the
* chatter that the 1% band must stand clear of.
.include benches/spec_fixture.spice
.include benches/board.spice
.include cells/thurn_core.spice
.include cells/thurn.spice

vdd vdd 0 {vdd}
ven en 0 pwl(0 0 5u 0 5.2u {vdd})
* the board: a noiseless 50 ohm source (no signal) through Cdc and Lg into RFIN, the RFIN pad;
* 50 ohm and the mixer's input at RFOUT. The board's Cdc, through Riso, loads vb: it sets t_on.
xsrc gen 0 source_50
xbin gen rfin board_in
xpad rfin 0 rf_pad
xload rfout 0 load_50
xmix rfout 0 mixer_in
* the reference from vdd into IREF, measured by a 0 V source
xref vdd irefs iref_source
vir irefs iref 0
* The gain mode: lowgain at 0 V (high gain, the specification's mode) or at vdd, set by `at`
.param lowgain=0
Vlg lowgain 0 {lowgain*vdd}
xdut rfin rfout en lowgain iref vdd 0 thurn

.control
save v(en) v(vdd) i(vdd) i(vir)
* Integrate by backward Euler and cap the step at 0.25 ns, as the header says
option xmu=0
tran 1n 30u 0 0.25n
let isup = -i(vdd)
let ioff = isup - i(vir)
meas tran ioff_avg avg ioff from=3u to=5u
meas tran ion_avg avg isup from=25u to=30u
* Measure the settled current's chatter
meas tran ion_max max isup from=25u to=30u
meas tran ion_min min isup from=25u to=30u
let settled_pp_pct = (ion_max - ion_min) / ion_avg * 100
let err = abs(isup - ion_avg) / ion_avg
meas tran t_settle when err=0.01 cross=last
let enr = v(en) / v(vdd)
meas tran t_en when enr=0.5 rise=1
let i_off_ua = ioff_avg * 1e6
let t_on_us = (t_settle - t_en) * 1e6
echo "i_off_ua = $&i_off_ua"
echo "t_on_us = $&t_on_us"
echo "settled_pp_pct = $&settled_pp_pct"
.endc
.end
