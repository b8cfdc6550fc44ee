Thurn package ground sweep: the shared ground inductance at which K first falls to 1
* Row pkg_ground_limit. The circuit of benches/package.spice; Lground steps up from 0.2 nH by 0.1 nH
* to 3 nH until the least K (0.1-20 GHz) falls under 1, then ten halvings of that step bracket
* it (0.1 pH). Prints lgnd_k1_nh; a K already under 1 at 0.2 nH, or none by 3 nH, is an error.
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
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
Xbrd p1 board_rfin board_in lg={lg}
Xpad rfin vss rf_pad
* The gain mode: lowgain at 0 V (high gain, the specification's mode) or at vdd, set by `at`
.param lowgain=0
Vlg lowgain 0 {lowgain*vdd}
Xdut rfin rfout en lowgain iref vdd vss thurn
V2 rfout vss dc 0 ac 0 portnum 2 z0 50
Xmix rfout vss mixer_in

.control
* Keep the bracket in variables: each sp analysis opens a new plot, which holds no vectors of the last
define kleast(s11, s22, s12, s21) vecmin((1 - mag(s11)^2 - mag(s22)^2 + mag(s11*s22 - s12*s21)^2) / (2*mag(s12*s21)))
set low = 0.2e-9
alter l.xpkg.lground = $low
sp dec 100 0.1e9 20e9
let k = kleast(S_1_1, S_2_2, S_1_2, S_2_1)
if k < 1
  echo "error: K under 1 at the lowest Lground"
  quit 1
end
* Step Lground up by 0.1 nH until K falls under 1
set high = 0
set step = 1
while $step <= 28
  let trial = 0.2e-9 + $step * 0.1e-9
  set trial = $&trial
  alter l.xpkg.lground = $trial
  sp dec 100 0.1e9 20e9
  let k = kleast(S_1_1, S_2_2, S_1_2, S_2_1)
  if k < 1
    set high = $trial
    break
  end
  set low = $trial
  let step = $step + 1
  set step = $&step
end
if $high = 0
  echo "error: K holds above 1 up to 3 nH"
  quit 1
end
* Halve the bracket ten times
set halving = 1
while $halving <= 10
  let middle = ($low + $high) / 2
  set middle = $&middle
  alter l.xpkg.lground = $middle
  sp dec 100 0.1e9 20e9
  let k = kleast(S_1_1, S_2_2, S_1_2, S_2_1)
  if k < 1
    set high = $middle
  else
    set low = $middle
  end
  let halving = $halving + 1
  set halving = $&halving
end
let lgnd_k1_nh = ($low + $high) / 2 * 1e9
echo "lgnd_k1_nh = $&lgnd_k1_nh"
.endc
.end
